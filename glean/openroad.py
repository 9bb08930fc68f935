# ----------------------------------------------------------------------
# openroad.py    One single-threaded OpenROAD run in its own folder
# ----------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

OPENROAD   = "openroad"
ERROR_LINE = re.compile(r"\[(ERROR|CRITICAL)|^Error")


class OpenroadError(Exception):
    """A run that could not start or that OpenROAD ended with an error."""


def tagged_lines(lines, source, tag, forms, error):
    """Each output line as (where, text, kind, match), with a kind where it starts with tag.

    A tagged line must match the form of its kind, and no tagged line may
    follow the tag's end line.
    """
    ended = False
    for number, line in enumerate(lines, 1):
        text, where = line.strip(), f"{source}:{number}"
        if not text.startswith(tag):
            yield where, text, None, None
            continue
        if ended:
            raise error(f"{where}: output after {tag} end: '{text}'")
        words = text.split()
        form = forms.get(words[1]) if len(words) > 1 else None
        match = form.fullmatch(text) if form else None
        if not match:
            raise error(f"{where}: cannot read '{text}'")
        ended = words[1] == "end"
        yield where, text, words[1], match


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
    return execute(command, folder, environment)


def run_python(script, arguments, folder, program=OPENROAD):
    """Run a Python script inside OpenROAD in a new folder; the lines printed and the
    log's path."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True)
    command = [program, "-python", "-no_init", "-exit", "-threads", "1", str(script),
               *arguments]
    return execute(command, folder, dict(os.environ))


def execute(command, folder, environment):
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise OpenroadError("openroad is not on PATH") from None
    output = result.stdout.decode(errors="replace")
    log = folder / "openroad.log"
    log.write_text(output)
    if result.returncode != 0:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        errors = [line for line in lines if ERROR_LINE.search(line)] or lines[-1:]
        cause = f" ({errors[-1]})" if errors else ""
        raise OpenroadError(f"{log}: openroad exited with code {result.returncode}{cause}")
    return output.splitlines(), str(log)
