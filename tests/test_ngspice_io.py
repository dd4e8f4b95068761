"""Tests of the ngspice runner's judgement of a log (benches/ngspice_io.py): a trouble line voids
a run unless it is one that the caller accepts, whole."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
from ngspice_io import MeasureError, run_ngspice  # noqa: E402

FALLBACK = r"Warning: Dynamic gmin stepping failed"


def deck(*lines):
    body = "\n".join(f"echo {line}" for line in lines)
    return f"log lines\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n{body}\n.endc\n.end\n"


@pytest.fixture
def folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return str(tmp_path)


def test_a_clean_run_passes(folder):
    run_ngspice(folder, "a.sp", deck("all well"), "a.log")


def test_a_failed_line_voids_the_run(folder):
    with pytest.raises(MeasureError, match="gmin stepping failed"):
        run_ngspice(folder, "a.sp", deck(FALLBACK), "a.log")


def test_an_accepted_line_does_not_void_it(folder):
    run_ngspice(folder, "a.sp", deck(FALLBACK, "Note: True gmin stepping completed"), "a.log",
                accept=(FALLBACK,))


def test_another_failure_still_voids_it(folder):
    with pytest.raises(MeasureError, match="True gmin stepping failed"):
        run_ngspice(folder, "a.sp", deck(FALLBACK, "Warning: True gmin stepping failed"),
                    "a.log", accept=(FALLBACK,))


def test_accepted_only_whole(folder):
    with pytest.raises(MeasureError):
        run_ngspice(folder, "a.sp", deck(FALLBACK + " twice"), "a.log", accept=(FALLBACK,))
