/* ----------------------------------------------------------------------
 * verilog_cells.lib    XOR, tie and filler cells for the Verilog writer
 * ---------------------------------------------------------------------- */

library (verilog_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  define (glean_diffusion_input, pin, string);
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (verilog_xor2) {
    area : 12.7008;
    leakage_power () {
      value : 180.5;
      when : "!A&!B&!X";
    }
    pin (X) {
      direction : "output";
      function : "(A*B')+(A'*B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.04450, 0.14557, 0.56994", \
            "0.07841, 0.17948, 0.60385", \
            "0.20252, 0.30359, 0.72796" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.03383, 0.20330, 0.91567", \
            "0.05334, 0.22281, 0.93518", \
            "0.12345, 0.29292, 1.00529" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.04476, 0.11543, 0.41180", \
            "0.07547, 0.14614, 0.44251", \
            "0.18758, 0.25825, 0.55462" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.03289, 0.14916, 0.63753", \
            "0.04920, 0.16547, 0.65384", \
            "0.10731, 0.22358, 0.71195" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.06912, 0.17019, 0.59456", \
            "0.10303, 0.20410, 0.62847", \
            "0.22714, 0.32821, 0.75258" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.05845, 0.22792, 0.94029", \
            "0.07796, 0.24743, 0.95980", \
            "0.14807, 0.31754, 1.02991" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.06938, 0.14005, 0.43642", \
            "0.10009, 0.17076, 0.46713", \
            "0.21220, 0.28287, 0.57924" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.05751, 0.17378, 0.66215", \
            "0.07382, 0.19009, 0.67846", \
            "0.13193, 0.24820, 0.73657" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.09374, 0.19481, 0.61918", \
            "0.12765, 0.22872, 0.65309", \
            "0.25176, 0.35283, 0.77720" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.08307, 0.25254, 0.96491", \
            "0.10258, 0.27205, 0.98442", \
            "0.17269, 0.34216, 1.05453" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.09400, 0.16467, 0.46104", \
            "0.12471, 0.19538, 0.49175", \
            "0.23682, 0.30749, 0.60386" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.08213, 0.19840, 0.68677", \
            "0.09844, 0.21471, 0.70308", \
            "0.15655, 0.27282, 0.76119" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.11836, 0.21943, 0.64380", \
            "0.15227, 0.25334, 0.67771", \
            "0.27638, 0.37745, 0.80182" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.10769, 0.27716, 0.98953", \
            "0.12720, 0.29667, 1.00904", \
            "0.19731, 0.36678, 1.07915" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.11862, 0.18929, 0.48566", \
            "0.14933, 0.22000, 0.51637", \
            "0.26144, 0.33211, 0.62848" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "0.10675, 0.22302, 0.71139", \
            "0.12306, 0.23933, 0.72770", \
            "0.18117, 0.29744, 0.78581" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0042;
      glean_diffusion_input : "true";
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0037;
      glean_diffusion_input : "true";
    }
  }
  cell (verilog_tie) {
    area : 7.2576;
    pin (H) {
      direction : "output";
      function : "1";
    }
    pin (L) {
      direction : "output";
      function : "0";
    }
  }
  cell (verilog_fill) {
    area : 1.8144;
    is_filler_cell : true;
  }
}
