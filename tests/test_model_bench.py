# Model bench tests: the transistor records' supply

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError  # noqa: E402
from model.bench import record_supply, transistor_record  # noqa: E402

HEADER = "* run at ss, 1.08 V, -20 C\n.temp -20\n.param vdd=1.08\n"
NETLIST = "* cells\n.subckt load a b\nr1 a b 10k\n.ends load\n"


def record_deck(own_supply):
    # a record deck shaped like benches/sfdr.sp: a title, the supply, a print of what it ran at
    lines = ["* record deck"]
    if own_supply:
        lines.append(".param vdd=1.2")
    lines += ["vsupply vdd 0 {vdd}", "xload vdd 0 load", ".save i(vsupply)", ".control",
              "tran 1n 10n", "let supply = @vsupply[dc]", 'echo "supply_v = $&supply"', ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    (tmp_path / "header.sp").write_text(HEADER)
    (tmp_path / "netlist.sp").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    return tmp_path


def test_record_at_the_corner_supply(corner):
    deck = corner / "record.sp"
    deck.write_text(record_deck(own_supply=False))
    print("running a record without a supply of its own at 1.08 V")
    transistor_record(corner, deck, "record_run")
    assert "supply_v = 1.08" in (corner / "record_run.log").read_text()


def test_record_at_its_own_supply_fails(corner):
    deck = corner / "record.sp"
    deck.write_text(record_deck(own_supply=True))
    print("running a record whose own .param vdd=1.2 follows the corner's 1.08 V")
    with pytest.raises(MeasureError, match="ran at 1.2 V, the corner is at 1.08 V"):
        transistor_record(corner, deck, "record_run")


@pytest.mark.parametrize("log, message", [
    ("supply_v = 1.08\n", None),
    ("supply_v = 1.32\n", "ran at 1.32 V"),
    ("supply_v = 1.0800001\n", None),
    ("", "0 times"),
    ("supply_v = 1.08\nsupply_v = 1.08\n", "2 times"),
    ("supply_v = 1.08 V\n", "0 times"),
])
def test_printed_supply(log, message):
    if message is None:
        assert record_supply(log, 1.08, "deck.sp") == pytest.approx(1.08, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match=message):
            record_supply(log, 1.08, "deck.sp")
