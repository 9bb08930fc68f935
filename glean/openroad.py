# ----------------------------------------------------------------------
# openroad.py    One single-threaded OpenROAD run in its own folder
# ----------------------------------------------------------------------

import os
import re
import subprocess

OPENROAD   = "openroad"
ERROR_LINE = re.compile(r"\[(ERROR|CRITICAL)|^Error")


class OpenroadError(Exception):
    """A run that could not start or that OpenROAD ended with an error."""


def run(script, folder, inputs, setup_variable, program=OPENROAD):
    """Run script in a new folder holding inputs (file name to text); the lines printed
    and the log's path.

    The environment variable setup_variable names the folder's setup.tcl, so
    that the script reads its settings from there.
    """
    folder = folder.resolve()
    folder.mkdir(parents=True)
    for name, text in inputs.items():
        (folder / name).write_text(text)
    environment = dict(os.environ, **{setup_variable: str(folder / "setup.tcl")})
    command = [program, "-no_init", "-exit", "-threads", "1", str(script)]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise OpenroadError("openroad is not on PATH") from None
    output = result.stdout.decode(errors="replace")
    log = folder / "openroad.log"
    log.write_text(output)
    if result.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
        cause = f" ({errors[-1]})" if errors else ""
        raise OpenroadError(f"{log}: openroad exited with code {result.returncode}{cause}")
    return output.splitlines(), str(log)
