import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import code_units  # noqa: E402
import modes  # noqa: E402


def test_run_index_reads_the_folder_name():
    assert modes.run_index("tt_index_code_1.0_mod_index_0.07_vdd_step_0.0_word_bits_8.0") == 0.07
    assert modes.run_index("fast_index_code_3.0_mod_index_1.0_vdd_step_0.0_word_bits_8.0") == 1.0
    assert modes.run_index("slow_mod_index_0.34") == 0.34
    assert modes.run_index("tt_sample_1") is None


def good(pwd=50.0, fraction=0.4):
    return {"bit_errors": 0.0, "pwd_ns": pwd, "threshold_frac": fraction, "t_first_bit_us": 6.9}


def test_doc_lists_every_miss(tmp_path):
    decode = {(corner, code, index): good() for corner in modes.CORNERS
              for code, ends in enumerate(modes.RANGES) for index in ends}
    decode[("slow", 1, 0.07)] = good(fraction=0.71)
    decode[("fast", 3, 1.0)] = good(pwd=151.0)
    decode[("tt", 2, 0.15)] = None
    model = {corner: {"code3_high_pwd_ns": math.inf, "code3_high_frac": 0.35} for corner in modes.CORNERS}
    misses = modes.write_doc(tmp_path / "modes.md", decode, model, "command", "abc1234")
    assert len(misses) == 3
    assert any("0.710" in miss and "slow" in miss for miss in misses)
    assert any("151.0 ns" in miss and "fast" in miss for miss in misses)
    assert any("no figures" in miss and "tt" in miss for miss in misses)
    text = (tmp_path / "modes.md").read_text()
    assert "a bit lost" in text and "abc1234" in text


def test_code_zero_has_no_fraction_aim(tmp_path):
    decode = {(corner, code, index): good() for corner in modes.CORNERS
              for code, ends in enumerate(modes.RANGES) for index in ends}
    decode[("tt", 0, 0.07)] = good(fraction=0.2)
    assert modes.write_doc(tmp_path / "modes.md", decode, {}, "command", "abc1234") == []


def test_code_units_add_up(tmp_path):
    units = tmp_path / "units.spice"
    units.write_text(".param mim_unit=4u cb_units=16 ck_units=1 cc_units=3\n.param ck1_units=2 ck2_units=2 ck3_units=4\n")
    assert code_units.code_units(str(units)) == [1, 3, 5, 9]
    assert code_units.code_units_total(str(units)) == 25
    units.write_text(".param cb_units=16 ck_units=1\n")
    with pytest.raises(SystemExit):
        code_units.code_units(str(units))


def test_fraction_follows_units_and_step():
    # 9 units of k 0.04 on a 0.2 V rise, a = 1, no injection: 0.072 V over a 0.2 V step
    assert code_units.fraction(9, 0.04, 1.0, 0.0, 0.2, 0.2) == pytest.approx(0.36)
    assert code_units.fraction(9, 0.04, 1.0, -1e-3, 0.2, 0.1) == pytest.approx(0.71)
    assert code_units.fraction(3, 0.04, 0.5, 0.0, 0.2, 0.1) == pytest.approx(0.48)
