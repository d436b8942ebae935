"""Fourth-count limits read from the RTL and checked by the model bench"""

import numpy as np
import pytest

from benches import model as model_script
from model import LoopParameters
from tests.logic.simulation import RTL, reach_limits

LIMITS = """
    localparam logic [7:0] TARGET     = 8'd64;
    localparam logic [7:0] REACH_LOW  = 8'd48;
    localparam logic [7:0] REACH_HIGH = 8'd104;
"""


def sequencer(tmp_path, text):
    (tmp_path / "sequencer.sv").write_text(text)
    return tmp_path


def loop_values(at_vmid, reach_down=0.6, reach_up=1.48):
    """Bands through three points, the window's top and bottom at the given shares of vmid's frequency."""
    vctl = [0.45, 0.75, 1.05]
    bands = [(vctl, [hz * reach_up, hz, hz * reach_down]) for hz in at_vmid]
    return LoopParameters(icp=16e-6, r=5.5e3, c1=64e-12, c2=3e-12, bands=bands, vmid=0.75, window=0.3)


# limits from the source
def test_limits_read_from_a_known_source(tmp_path):
    assert reach_limits(sequencer(tmp_path, LIMITS)) == (48, 104)


def test_limits_of_the_project_rtl_lie_either_side_of_the_target():
    low, high = reach_limits(RTL)
    assert low < 64 < high


def test_limits_in_a_comment_do_not_count(tmp_path):
    text = LIMITS.replace("    localparam logic [7:0] REACH_HIGH", "    // localparam logic [7:0] REACH_HIGH")
    with pytest.raises(ValueError, match="0 definitions of REACH_HIGH"):
        reach_limits(sequencer(tmp_path, text))


@pytest.mark.parametrize("text, message", [
    (LIMITS + "    localparam logic [7:0] REACH_LOW  = 8'd40;\n", "2 definitions of REACH_LOW"),
    (LIMITS.replace("8'd104", "8'h68"), "not an 8-bit decimal"),
    (LIMITS.replace("8'd104", "8'd300"), "not an 8-bit decimal"),
    (LIMITS.replace("8'd104", "8'd60"), "either side of the target"),
    ("", "0 definitions"),
])
def test_limits_garbled_or_missing_are_refused(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        reach_limits(sequencer(tmp_path, text))


def test_limits_without_a_sequencer_are_refused(tmp_path):
    with pytest.raises(OSError):
        reach_limits(tmp_path)


# fourth counts in the model bench
def test_counts_of_a_known_band_table():
    # band 7 at 758 MHz holds N = 10 to 15 (97.0 to 64.7 counts), band 6 at 850 MHz N = 16 (68.0)
    at_vmid = np.array([1400, 1300, 1200, 1100, 1000, 900, 850, 758]) * 1e6
    values = loop_values(at_vmid)
    rows = {row[0]: row for row in model_script.fourth_counts(values, at_vmid, (48, 104))}
    assert [rows[divide][1] for divide in range(10, 17)] == [7, 7, 7, 7, 7, 7, 6]
    assert rows[10][2] == pytest.approx(97.024)
    assert rows[15][2] == pytest.approx(64.6827, abs=1e-4)
    assert rows[16][2] == pytest.approx(68.0)
    assert 0.75 < rows[10][3] < 1.05 and float(values.curves[7](rows[10][3])) == pytest.approx(500e6)
    assert all(row[4] for row in rows.values())


def test_count_beyond_either_limit_fails_in_both_orders():
    at_vmid = np.array([1400, 1300, 1200, 1100, 1000, 900, 850, 758]) * 1e6
    rows = model_script.fourth_counts(loop_values(at_vmid), at_vmid, (48, 96))
    assert [row[0] for row in rows if not row[4]] == [10]
    rows = model_script.fourth_counts(loop_values(at_vmid), at_vmid, (65, 104))
    assert [row[0] for row in rows if not row[4]] == [15]


def test_count_that_reads_one_above_the_limit_fails():
    # 97.024 counts read as 97 or 98, so an upper limit of 97 is one short
    at_vmid = np.array([1400, 1300, 1200, 1100, 1000, 900, 850, 758]) * 1e6
    rows = model_script.fourth_counts(loop_values(at_vmid), at_vmid, (48, 97))
    assert not rows[0][4]


def test_band_out_of_reach_fails_within_the_limits():
    # band 7 at 758 MHz reaches only 0.7 of it, 531 MHz, above N = 10's 500 MHz
    at_vmid = np.array([1400, 1300, 1200, 1100, 1000, 900, 850, 758]) * 1e6
    rows = model_script.fourth_counts(loop_values(at_vmid, reach_down=0.7), at_vmid, (48, 104))
    assert rows[0][3] is None and not rows[0][4]
    assert all(row[4] for row in rows[1:])


def test_count_within_one_edge_of_the_threshold_gives_both_bands():
    # band 7 counts 64.68 for N = 15, so the search ends on band 6 or band 7
    at_vmid = np.array([1400, 1300, 1200, 1100, 1000, 900, 850, 758]) * 1e6
    rows = [row for row in model_script.fourth_counts(loop_values(at_vmid), at_vmid, (48, 104)) if row[0] == 15]
    assert [row[1] for row in rows] == [6, 7]
    assert [row[2] for row in rows] == pytest.approx([64 * 850 / 750, 64 * 758 / 750])
    assert all(row[4] for row in rows)
