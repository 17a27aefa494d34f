"""benches/active.py: the sequencer's share added to the carrier run, window by window."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import active  # noqa: E402


def test_combine_adds_the_sequencer_share_of_each_window():
    carrier = {"t_ready_us": 5.5, "i_settle_ua": 4.0, "i_data_ua": 4.2}
    cells = {"t_ready_us": 5.5, "i_settle_ua": 4.5, "i_data_ua": 3.9}
    cosim = {"t_ready_us": 5.5, "i_settle_ua": 3.8, "i_data_ua": 3.8}
    figures = active.combine(carrier, cells, cosim)
    assert figures["i_seq_settle_ua"] == pytest.approx(0.7)
    assert figures["i_seq_data_ua"] == pytest.approx(0.1)
    assert figures["i_settle_ua"] == pytest.approx(4.7)
    assert figures["i_data_ua"] == pytest.approx(4.3)
    assert figures["i_active_ua"] == pytest.approx(4.7)


def test_without_signoff_it_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert active.main([]) == 2
    assert "run this through signoff" in capsys.readouterr().err
