import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE_LINE = re.compile(r"^[a-z][a-z0-9_]* = -?[0-9][0-9.]*(e[+-]?[0-9]+)?$")


def case(*parts):
    return os.path.join(CASES, *parts)


def figures(stdout):
    """{name: value} from `name = number` lines; every line must have that form."""
    values = {}
    for line in stdout.strip().splitlines():
        assert FIGURE_LINE.match(line), f"not a figure line: {line!r}"
        name, value = line.split(" = ")
        assert name not in values, f"figure {name} printed twice"
        values[name] = float(value)
    return values


def figure_list(stdout):
    """[(name, value)] from `name = number` lines, in order; a name may come back, once for each record."""
    found = []
    for line in stdout.strip().splitlines():
        assert FIGURE_LINE.match(line), f"not a figure line: {line!r}"
        name, value = line.split(" = ")
        found.append((name, float(value)))
    return found


def run_folder(path, copies=None, texts=None):
    """A run folder at path holding copies of files ({name: source}) and small texts ({name: text}). A source that
    does not exist is left out, as a record that a run never wrote."""
    os.makedirs(path, exist_ok=True)
    for name, source in (copies or {}).items():
        if os.path.exists(source):
            shutil.copyfile(source, os.path.join(path, name))
    for name, text in (texts or {}).items():
        with open(os.path.join(path, name), "w") as handle:
            handle.write(text)
    return str(path)


def run_main(main, argv, capsys):
    """Run a module's main(argv) in this process: (exit code, stdout, stderr)."""
    try:
        code = main(argv)
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def run_command(script, *args):
    """Run `python3 measure/SCRIPT ARGS` from the repository root: (exit code, stdout, stderr)."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    result = subprocess.run([sys.executable, os.path.join("measure", script), *args], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=60)
    return result.returncode, result.stdout, result.stderr


def assert_failed(code, out, err):
    """A failed measurement: non-zero exit, one `error:` line on stderr, no figure on stdout."""
    assert code not in (0, None), f"exit code {code}, stdout {out!r}"
    assert err.startswith("error: "), f"stderr {err!r}"
    assert len(err.strip().splitlines()) == 1, f"stderr {err!r}"
    assert out == "", f"stdout {out!r}"

