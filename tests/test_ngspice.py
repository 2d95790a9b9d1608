import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wralin.ngspice import NgspiceError, Session

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        one = Session(folder / "ngspice.log")
    one.command(f"source {CASES / 'divider.sp'}")
    return one


def test_operating_point_of_the_divider(session):
    session.command("op")
    assert session.vector("out")[0] == pytest.approx(0.75, rel=1e-6)


def test_ac_pole_of_the_divider(session):
    # 750 ohm against 1 nF puts the pole at 212.2 kHz, where the gain is 0.75 / sqrt(2)
    session.command("ac lin 1 212.2kHz 212.2kHz")
    out = session.vector("out")[0]
    assert abs(out) == pytest.approx(0.75 / math.sqrt(2), rel=1e-3)
    assert np.angle(out, deg=True) == pytest.approx(-45, abs=0.1)


def test_an_unknown_vector_is_refused(session):
    with pytest.raises(NgspiceError):
        session.vector("no_such_node")


def test_an_error_line_raises(session):
    with pytest.raises(NgspiceError):
        session.command("dc vnothing 0 1 0.1")


def test_a_second_session_is_refused(session):
    with pytest.raises(NgspiceError):
        Session(Path("unused.log"))


def test_a_transient_that_gives_up_raises(tmp_path):
    # A separate process, since libngspice holds one session a process
    script = (
        "import os, sys\n"
        "from wralin.ngspice import NgspiceError, Session\n"
        "one = Session(sys.argv[1])\n"
        "one.command('source ' + sys.argv[2])\n"
        "try:\n"
        "    one.command('tran 1p 5n')\n"
        "except NgspiceError as error:\n"
        "    print(error)\n"
        "    sys.exit(3)\n"
    )
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path),
                       PYTHONPATH=str(Path(__file__).resolve().parent.parent))
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "ngspice.log"), str(CASES / "stiff.sp")],
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 3, done.stdout + done.stderr
    assert "Timestep too small" in done.stdout
