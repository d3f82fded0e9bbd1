import re

import numpy as np
import pytest
from conftest import ROOT

from chathresh import bench, rst


def test_code_bits_known_answer():
    t, b = bench.code_bits(0x25A)
    assert sum(t) == 0x25 and t[36] == 1 and t[37] == 0
    assert b == [0, 1, 0, 1]


def test_gate_voltages_steer_on_cells_into_s():
    levels = bench.gate_voltages(17, 3.3)
    assert levels["ps_t0"] == 0.0 and levels["pd_t0"] == 3.3
    assert levels["ps_t1"] == 3.3 and levels["pd_t1"] == 0.0
    assert levels["ps_b0"] == 0.0 and levels["pd_b1"] == 0.0


def test_code_out_of_range_is_refused():
    with pytest.raises(ValueError):
        bench.code_bits(1024)


def test_gate_ports_follow_dac_order():
    ports = bench.gate_ports()
    assert len(ports) == 134
    assert ports[0] == "ps_t62" and ports[63] == "pd_t62" and ports[126] == "ps_b3" and ports[-1] == "pd_b0"


def test_dac_fixture_drives_every_comparator_pin_at_fine_8(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    instance = next(line for line in bench.dac_fixture(ROOT, 3.3) if line.startswith("xcmp "))
    nodes = instance.split()[1:-1]
    schematic = (ROOT / "xschem" / "comparator.sch").read_text()
    pins = re.findall(r"devices/(?:ipin|opin|iopin)\.sym\}.*lab=(\w+)", schematic)
    assert len(pins) == 15 and len(nodes) == len(pins)
    assert nodes[7:] == ["vdda", "0", "0", "0", "0", "vdda", "vdda", "vdda"]


def sweep_gates(vdd, codes):
    names = [f"ps_t{i}" for i in range(63)] + [f"ps_b{n}" for n in range(4)]
    return {name: np.array([bench.gate_voltages(code, vdd)[name] for code in codes]) for name in names}


def test_sweep_with_its_own_gates_passes():
    bench.check_sweep(np.arange(1024.0), sweep_gates(3.3, range(1024)), 3.3)


def test_sweep_with_a_wrong_gate_fails():
    gates = sweep_gates(3.3, range(1024))
    gates["ps_b2"][7] = 3.3 - gates["ps_b2"][7]
    with pytest.raises(bench.SweepError):
        bench.check_sweep(np.arange(1024.0), gates, 3.3)


def test_sweep_out_of_order_fails():
    with pytest.raises(bench.SweepError):
        bench.check_sweep(np.arange(1023.0, -1.0, -1.0), sweep_gates(3.3, range(1024)), 3.3)


def test_list_table_rows():
    lines = rst.list_table(["a", "b"], [["1", "2"]])
    assert lines == [".. list-table::", "   :header-rows: 1", "", "   * - a", "     - b", "   * - 1", "     - 2", ""]


def test_list_table_rejects_short_row():
    with pytest.raises(ValueError):
        rst.list_table(["a", "b"], [["1"]])


def test_integer_parameter_reads_signoff_values(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CHANNELS", "4.0")
    assert bench.integer_parameter("trim", "CHANNELS", 1, (1, 4)) == 4
    monkeypatch.delenv("SIGNOFF_CHANNELS")
    assert bench.integer_parameter("trim", "CHANNELS", 1, (1, 4)) == 1


@pytest.mark.parametrize("text", ["2", "4.5", "four", "1024"])
def test_integer_parameter_refuses_values_outside_its_set(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    allowed = range(1024) if text == "1024" else (1, 4)
    with pytest.raises(SystemExit):
        bench.integer_parameter("settling", "CODE", 0, allowed)
