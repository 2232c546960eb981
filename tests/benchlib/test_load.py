# ---------------------------------------------------------------------------
# test_load.py  VREFB load taken from bench parameters
# ---------------------------------------------------------------------------

import pytest

from benchlib.spice import buffer_lines, spice_number, vrefb_load


# SPICE numbers
@pytest.mark.parametrize("text, value", [
    ("20p", 20e-12), ("2P", 2e-12), ("9k", 9e3), ("1e12", 1e12), ("1e+12", 1e12),
    ("4.7meg", 4.7e6), ("3m", 3e-3), (".5u", 0.5e-6), ("100", 100.0), (9000, 9000.0),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "20x", "2 p", "k9", "1e", "20pF", None])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        spice_number(text)


# load settings
def test_default_is_the_lightest_load():
    assert vrefb_load() == (1, None)


def test_heaviest_load():
    assert vrefb_load("20p", "9k") == (10, 9000.0)


def test_open_resistor_draws_nothing():
    assert vrefb_load("2p", "1e12") == (1, None)
    assert vrefb_load("2p", "1e9") == (1, 1e9)


@pytest.mark.parametrize("cload", ["1p", "3p", "22p", "0", "200p"])
def test_capacitance_off_the_units_fails(cload):
    with pytest.raises(ValueError):
        vrefb_load(cload, None)


@pytest.mark.parametrize("rload", ["0", "-9k", "nine"])
def test_bad_resistance_fails(rload):
    with pytest.raises(ValueError):
        vrefb_load("2p", rload)


# deck lines
def test_lightest_lines_unchanged():
    lines = buffer_lines()
    assert sum(line.startswith("xloadb") for line in lines) == 1
    assert not any(line.startswith("rloadb") for line in lines)
    assert lines == buffer_lines((1, None))


def test_heaviest_lines():
    lines = buffer_lines((10, 9000.0))
    caps = [line for line in lines if line.startswith("xloadb")]
    assert len(caps) == 10 and len({line.split()[0] for line in caps}) == 10
    assert all(line.split()[1:3] == ["VREFB", "0"] for line in caps)
    assert "rloadb VREFB 0 9000" in lines
    assert any(line.startswith("rtester VREFB 0") for line in lines)
