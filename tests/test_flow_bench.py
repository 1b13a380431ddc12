"""Flow bench and controller power parsing tests"""

import pytest

from sar_analysis.controller_power import check_codes, group_power, parse_power, strip_clock_power
from sar_analysis.flow_bench import count_drc_report, parse_timing, router_final_count, worst
from sar_analysis.records import RecordError

DRC_ENTRY = """violation type: Short
    srcs: net12 net40
    bbox = ( 41.1, 50.2 ) - ( 41.3, 50.4 ) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 22.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
"""

TIMING = """== annotation
Found 2 unannotated drivers.
 cmp_n
 clkload0/Y
Found 0 partially unannotated drivers.

unannotated cmp_n loads 0
unannotated clkload0/Y loads 0
== setup
worst slack max 0.2384
== hold
worst slack min 0.3289
== paths
== done
"""


def test_empty_drc_report_is_clean():
    assert count_drc_report("") == 0


def test_drc_report_counts_entries():
    assert count_drc_report(DRC_ENTRY * 3) == 3


def test_garbled_drc_report_fails():
    with pytest.raises(RecordError):
        count_drc_report("segmentation fault\n")


def test_router_takes_last_count():
    assert router_final_count(ROUTE_LOG) == 0


def test_route_log_without_count_fails():
    with pytest.raises(RecordError):
        router_final_count("[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_timing_report():
    found = parse_timing(TIMING)
    assert found["setup"] == pytest.approx(0.2384)
    assert found["hold"] == pytest.approx(0.3289)
    assert found["unannotated_loaded"] == []


def test_timing_report_older_format():
    found = parse_timing(TIMING.replace("worst slack max", "worst slack").replace("worst slack min", "worst slack"))
    assert found["hold"] == pytest.approx(0.3289)


def test_loaded_unannotated_driver_is_listed():
    found = parse_timing(TIMING.replace("clkload0/Y loads 0", "clkload0/Y loads 4"))
    assert found["unannotated_loaded"] == ["clkload0/Y"]


@pytest.mark.parametrize("broken", [
    TIMING.replace("== done\n", ""),
    TIMING.replace("worst slack max 0.2384\n", ""),
    TIMING.replace("0.2384", "INF"),
    TIMING.replace("0.3289", "nan"),
    TIMING.replace("Found 2 unannotated", "Found 3 unannotated"),
    TIMING.replace("Found 2 unannotated drivers.\n", ""),
    TIMING.replace("== hold\nworst slack min 0.3289\n", "== hold\nworst slack min 0.3289\nworst slack min 0.1\n"),
    "",
])
def test_broken_timing_report_fails(broken):
    with pytest.raises(RecordError):
        parse_timing(broken)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_order(order):
    figures = {"slow": {"setup": 0.24, "hold": 0.33}, "fast": {"setup": 1.23, "hold": 0.11}}
    corners = {corner: figures[corner] for corner in order}
    assert worst(corners, "setup") == (0.24, "slow")
    assert worst(corners, "hold") == (0.11, "fast")


def test_no_corner_fails():
    with pytest.raises(RecordError):
        worst({}, "setup")


# controller power

LIBERTY = """library (demo) {
  /* a comment with a brace { */
  time_unit : "1ns";
  cell (demo_dff) {
    ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; }
    pin (CLK) {
      clock : true;
      direction : input;
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("1.0"); }
      }
      internal_power () {
        rise_power (scalar) { values ("2.0"); }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        rise_power (scalar) { values ("3.0"); }
      }
    }
  }
  cell (demo_inv) {
    pin (A) {
      clock : true;
      internal_power () {
        rise_power (scalar) { values ("4.0"); }
      }
    }
  }
}
"""

POWER = """== annotation
vcd          1238
unannotated     0
== total
Total                5.8e-05 5.0e-06 0.0 6.3e-05 100.0%
== cells
cell sg13g2_dfrbpq_1 1e-05 0 0 1e-05 count[0]$_DFF_PN0_
cell sg13g2_dfrbpq_1 1e-05 0 0 1e-05 first_decisions[1]$_DFFE_PN0P_
cell sg13g2_dfrbpq_1 1e-05 0 0 1e-05 code[0]$_DFF_PN0_
cell sg13g2_buf_4 1e-05 0 0 1e-05 clkbuf_0_clk
cell sg13g2_lgcp_1 1e-05 0 0 1e-05 code_gate.gate
cell sg13g2_nor3_1 5e-06 0 0 5e-06 _300_
cell sg13g2_buf_1 2e-06 0 0 2e-06 output5
cell sg13g2_buf_1 2e-06 0 0 2e-06 output6
cell sg13g2_nand2_1 1e-06 0 0 1e-06 _150_
cell sg13g2_dlygate4sd3_1 3e-06 0 0 3e-06 hold205
== cmp_clk
cmp_clk_cell output5
cmp_clk_cell _300_
== done
"""


def test_clock_power_strip_keeps_conditioned_groups():
    text, stripped = strip_clock_power(LIBERTY)
    assert stripped == ["demo_dff"]
    assert '"1.0"' in text and '"2.0"' not in text
    assert '"3.0"' in text and '"4.0"' in text


def test_unbalanced_liberty_fails():
    with pytest.raises(RecordError):
        strip_clock_power(LIBERTY[:-3])


def test_power_groups():
    total, cells, gate_cells = parse_power(POWER)
    groups = group_power(total, cells, gate_cells)
    assert groups["control_flops"] == pytest.approx(10.0)
    assert groups["decision_register"] == pytest.approx(10.0)
    assert groups["code_register"] == pytest.approx(10.0)
    assert groups["clock_tree"] == pytest.approx(10.0)
    assert groups["clock_gates"] == pytest.approx(17.0)
    assert groups["port_buffers"] == pytest.approx(2.0)
    assert groups["decode_logic"] == pytest.approx(1.0)
    assert groups["hold_buffers"] == pytest.approx(3.0)


@pytest.mark.parametrize("broken", [
    POWER.replace("== done\n", ""),
    POWER.replace("unannotated     0", "unannotated     3"),
    POWER.replace("Total ", "Sum "),
    POWER.replace("cell sg13g2_nand2_1 1e-06", "cell sg13g2_nand2_1 x"),
    POWER.replace("cmp_clk_cell _300_\n", ""),
])
def test_broken_power_report_fails(broken):
    with pytest.raises(RecordError):
        total, cells, gate_cells = parse_power(broken)
        group_power(total, cells, gate_cells)


def test_groups_must_add_up():
    total, cells, gate_cells = parse_power(POWER.replace("6.3e-05 100.0%", "9.0e-05 100.0%"))
    with pytest.raises(RecordError):
        group_power(total, cells, gate_cells)


def test_codes_of_the_eight_frames():
    lines = "".join(f"code {frame} {code}\n" for frame, code in enumerate([959, 447, 703, 191, 831, 319, 575, 63]))
    assert check_codes(lines)[0] == 959
    with pytest.raises(RecordError):
        check_codes(lines.replace("code 3 191", "code 3 12"))
    with pytest.raises(RecordError):
        check_codes(lines.replace("code 7 63\n", ""))
