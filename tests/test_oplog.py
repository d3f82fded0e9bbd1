import pytest

from chathresh import oplog
from conftest import CASES

LOGS = CASES / "oplog"


def test_fallback_reads_one():
    assert oplog.op_fallback(LOGS / "fallback.log") == 1


def test_stepped_operating_point_reads_zero():
    assert oplog.op_fallback(LOGS / "stepped.log") == 0


def test_newton_without_notes_reads_zero(tmp_path):
    text = (LOGS / "stepped.log").read_text().replace("Note: Starting dynamic gmin stepping\n", "")
    log = tmp_path / "newton.log"
    log.write_text(text.replace("Note: Dynamic gmin stepping completed\n", ""))
    assert oplog.op_fallback(log) == 0


@pytest.mark.parametrize("name", ["cut.log", "other.log", "absent.log"])
def test_cut_foreign_or_missing_log_fails(name):
    with pytest.raises(oplog.OpLogError):
        oplog.op_fallback(LOGS / name)


def test_empty_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("")
    with pytest.raises(oplog.OpLogError):
        oplog.op_fallback(log)
