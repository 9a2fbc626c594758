import pathlib
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def tcl(script, *sources):
    """Run a Tcl script after sourcing project scripts; returns (exit code, stdout, stderr)."""
    text = "".join(f"source {ROOT / 'scripts' / name}\n" for name in sources) + script
    # tclsh reading standard input goes on after an error and exits 0, so the script goes in a file
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as file:
        file.write(text)
        file.flush()
        done = subprocess.run(["tclsh", file.name], capture_output=True, text=True, cwd=ROOT, timeout=120)
    return done.returncode, done.stdout.strip(), done.stderr.strip()


@pytest.fixture
def run_tcl():
    return tcl


def tcl_value(run_tcl, expression, script):
    """The value of a Tcl expression after sourcing one project script; the script must not fail."""
    code, out, err = run_tcl(f"puts [{expression}]\n", script)
    assert code == 0, err
    return out


def tcl_fails(run_tcl, expression, script):
    code, _, _ = run_tcl(f"{expression}\n", script)
    return code != 0
