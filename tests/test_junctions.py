import os

import numpy as np
import pytest

from gaspar import junctions, rawfile


def test_transistors_are_read_from_schematic_and_extracted_cells(cases_dir):
    found = junctions.devices(os.path.join(cases_dir, "junctions.spice"))
    assert [(device.cell, device.name) for device in found] == [
        ("gaspar_reset", "xmr1"), ("gaspar_reset", "xmwk"), ("gaspar_reset", "xmsw"), ("gaspar_reset", "xmlk"),
        ("gaspar_reset", "xmfb"), ("gaspar_amp", "x0"), ("gaspar_amp", "x19")]
    assert found[1].source == "in" and found[1].body == "vdd"
    assert [device.name for device in junctions.devices(os.path.join(cases_dir, "junctions.spice"), ["gaspar_amp"])] \
        == ["x0", "x19"]


def test_input_junctions_are_those_on_in(cases_dir):
    found = junctions.devices(os.path.join(cases_dir, "junctions.spice"), ["gaspar_reset"])
    picked = [(device.name, terminal) for device, terminal in junctions.input_junctions(found)]
    assert picked == [("xmr1", "s"), ("xmwk", "s"), ("xmlk", "d")]


def test_junction_vectors_and_sign():
    device = junctions.Device("gaspar_reset", "xmwk", "wakemid", "wake", "in", "csa", "sky130_fd_pr__pfet_01v8_lvt")
    names = junctions.probes(device, "xdut.xreset", "s")
    assert names[0] == "@m.xdut.xreset.xmwk.msky130_fd_pr__pfet_01v8_lvt[ibs]"
    assert names[1:] == ["@m.xdut.xreset.xmwk.msky130_fd_pr__pfet_01v8_lvt[vbs]",
                         "@m.xdut.xreset.xmwk.msky130_fd_pr__pfet_01v8_lvt[vds]"]
    assert junctions.outward(device.model) == 1.0
    assert junctions.outward("@m.x.xm.msky130_fd_pr__nfet_01v8") == -1.0


def test_gmin_is_taken_off_the_junction_current():
    base = "@m.x.xm.msky130_fd_pr__pfet_01v8"
    plot = rawfile.Plot("t", "dc", False, ["v-sweep"], {
        "v-sweep": np.array([0.0, 1.0]),
        f"i({base}[ibd])": np.array([-0.5e-12, 2e-9]),
        f"i({base}[ibs])": np.array([-0.2e-12, -0.2e-12]),
        f"v({base}[vbs])": np.array([-0.2, -0.2]),
        f"v({base}[vds])": np.array([-0.3, -0.9]),
    })
    device = junctions.Device("c", "xm", "d", "g", "s", "b", "sky130_fd_pr__pfet_01v8")
    assert junctions.conduction(plot, device, "x", "d") == pytest.approx([-0.6e-12, 2e-9 - 0.7e-12], abs=1e-18)
    assert junctions.conduction(plot, device, "x", "s") == pytest.approx([0.0, 0.0], abs=1e-18)
    assert junctions.recorded_outflow(plot) == pytest.approx([-0.6e-12, 2e-9 - 0.7e-12], abs=1e-18)


def test_charge_is_counted_beyond_the_current_at_rest():
    time = np.linspace(0, 10e-6, 10001)
    pulse = np.where((time > 3e-6) & (time <= 4e-6), 2e-9, 0.0)
    assert junctions.charge(time, 1e-12 + pulse) == pytest.approx(2e-15, rel=1e-2)
    assert junctions.charge(time, np.full_like(time, -5e-12)) == pytest.approx(0.0, abs=1e-22)


def test_short_record_fails():
    with pytest.raises(ValueError):
        junctions.charge(np.linspace(0, 1e-6, 50), np.zeros(50))


def test_switches_need_their_control_nets_by_name(cases_dir):
    found = junctions.devices(os.path.join(cases_dir, "junctions.spice"))
    assert junctions.missing_controls(found) == {"fast", "pdb", "wakeb", "settle"}


def test_runs_cover_the_charge_range_and_power_down():
    runs = junctions.runs()
    assert [(mips, leakage) for _, mips, leakage, power_down in runs if not power_down] == [
        (5, 0), (10, 0), (20, 0), (5, 1), (10, 1), (20, 1)]
    assert [(mips, leakage) for _, mips, leakage, power_down in runs if power_down] == [(20, 1)]
    assert len({name for name, *_ in runs}) == len(runs)


def test_deck_raises_pd_only_for_the_power_down_run():
    lines = junctions.deck("header.spice", ["cells.spice"], 1.71, ["@m.x.xm.mfet[ibd]"])
    writes = [index for index, line in enumerate(lines) if line.startswith("write ")]
    levels = [line for line in lines if line.startswith("alter vpd")]
    assert len(writes) == len(levels) == len(junctions.runs())
    assert levels[-1] == "alter vpd dc = 1.71" and set(levels[:-1]) == {"alter vpd dc = 0"}
    assert lines[writes[-1]] == "write junctions_powerdown.raw"
    pulses = [line for line in lines if line.startswith("alter @isignal")]
    assert pulses[0].split()[5] == f"{5 * junctions.MIP_COULOMB / 100e-12:.6g}"
