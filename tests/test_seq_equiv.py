import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
RTL = (ROOT / "rtl" / "spacp_seq.sv").read_text()

# the same RTL mapped without shared reset gates, so the two netlists differ in structure
OTHER_MAPPING = f"""yosys -import
set liberty {LIBERTY}
read_liberty -lib $liberty
read_slang rtl/spacp_seq.sv
synth -top spacp_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
write_verilog -noattr $::env(SEQ_VERILOG)
"""


def yosys(folder, script, **variables):
    environment = dict(os.environ, TMPDIR="/tmp", **{name: str(value) for name, value in variables.items()})
    return subprocess.run(["yosys", "-q", "-c", str(script)], cwd=folder, env=environment,
                          capture_output=True, text=True)


def project_netlist(folder, rtl=RTL):
    """The sequencer's JSON netlist from flow/synth.tcl, for the RTL given."""
    (folder / "rtl").mkdir(parents=True)
    (folder / "rtl" / "spacp_seq.sv").write_text(rtl)
    netlist = folder / "spacp_seq.json"
    done = yosys(folder, ROOT / "flow" / "synth.tcl", SEQ_JSON=netlist)
    assert done.returncode == 0, done.stderr
    return netlist


def other_netlist(folder, rtl=RTL):
    (folder / "rtl").mkdir(parents=True)
    (folder / "rtl" / "spacp_seq.sv").write_text(rtl)
    (folder / "map.tcl").write_text(OTHER_MAPPING)
    netlist = folder / "spacp_seq.v"
    done = yosys(folder, folder / "map.tcl", SEQ_VERILOG=netlist)
    assert done.returncode == 0, done.stderr
    return netlist


def equal(folder, gold, gate):
    done = yosys(folder, ROOT / "flow" / "seq_equiv.tcl", SEQ_GOLD=gold, SEQ_GATE=gate, SEQ_AIGER=folder / "miter.aig")
    return done.returncode == 0


@pytest.fixture(scope="module")
def gold(tmp_path_factory):
    return project_netlist(tmp_path_factory.mktemp("gold"))


def test_another_mapping_of_the_same_rtl_is_proved_equal(gold, tmp_path):
    gate = other_netlist(tmp_path / "gate")
    assert "sg13g2_dfrbpq_1" in gate.read_text()
    assert equal(tmp_path, gold, gate)


@pytest.mark.parametrize("original, changed", [
    ("assign buffer_hit = count[2];\n  assign preset_hit = count[4];",
     "assign buffer_hit = count[4];\n  assign preset_hit = count[2];"),
    ("always_ff @(negedge gated_clock or posedge core_reset)", "always_ff @(posedge gated_clock or posedge core_reset)"),
    ("assign core_reset = pd | ~sync_second;", "assign core_reset = pd | ~sync_first;"),
])
def test_a_changed_step_edge_or_synchroniser_is_refuted(gold, tmp_path, original, changed):
    assert original in RTL
    gate = other_netlist(tmp_path / "gate", RTL.replace(original, changed))
    assert not equal(tmp_path, gold, gate)


def test_a_missing_netlist_fails(gold, tmp_path):
    assert not equal(tmp_path, gold, tmp_path / "none.v")
