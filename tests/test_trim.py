"""Tests of diasquare.trim and diasquare.ngspice on synthetic plants and logs.

A synthetic plant is Vout(code) = off + lsb*code: a positive code raises Vout.
The production trim must end one step short of crossing zero on the side it
started, so 0 < |offset_after| < lsb with the sign of the offset, and the code
has the opposite sign. The expected codes of tests/cases/trim_plants.txt were
found by trying every code, not by a search.
"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from diasquare import ngspice, trim  # noqa: E402
from diasquare.ngspice import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Plant:
    """Vout(code) = off + lsb*code, recording every code it is asked for."""

    def __init__(self, off, lsb):
        self.off, self.lsb, self.codes = off, lsb, []

    def __call__(self, code):
        self.codes.append(code)
        return self.off + self.lsb * code


def trim_plants():
    rows = []
    for line in (CASES / "trim_plants.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        off, lsb, code = line.split()
        rows.append((float(off), float(lsb), int(code)))
    assert len(rows) >= 20
    return rows


def test_code_to_bits_known_codes():
    assert trim.code_to_bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.code_to_bits(13) == [0, 0, 1, 1, 0, 1]
    assert trim.code_to_bits(-21) == [1, 1, 0, 1, 0, 1]
    assert trim.code_to_bits(31) == [0, 1, 1, 1, 1, 1]
    assert trim.code_to_bits(-1) == [1, 0, 0, 0, 0, 1]


def test_bits_round_trip_every_code():
    for code in range(-31, 32):
        assert trim.bits_to_code(trim.code_to_bits(code)) == code
    assert trim.bits_to_code([1, 0, 0, 0, 0, 0]) == 0   # minus zero is zero


def test_bit_params_line():
    assert trim.bit_params(-21) == ".param t5=1 t4=1 t3=0 t2=1 t1=0 t0=1"
    assert trim.bit_params(6) == ".param t5=0 t4=0 t3=0 t2=1 t1=1 t0=0"


@pytest.mark.parametrize("bad", [32, -32, 1.5, True])
def test_code_to_bits_rejects_bad_codes(bad):
    with pytest.raises(ValueError):
        trim.code_to_bits(bad)


@pytest.mark.parametrize("bad", [[0, 1, 0, 1, 0], [0, 2, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1]])
def test_bits_to_code_rejects_bad_bits(bad):
    with pytest.raises(ValueError):
        trim.bits_to_code(bad)


@pytest.mark.parametrize("off,lsb,code", trim_plants())
def test_search_trims_known_offsets(off, lsb, code):
    plant = Plant(off, lsb)
    r = trim.search(plant)
    assert r.code == code
    assert r.offset_before == pytest.approx(off)
    assert abs(r.offset_after) < lsb
    assert r.offset_after == pytest.approx(off + lsb * code)
    assert (r.offset_after > 0) == (off > 0)
    if code:
        assert (code < 0) == (off > 0)
    assert all(-31 <= c <= 31 for c in plant.codes)


def test_search_steps_are_binary_weights():
    # off = +20.5 LSB: keep 16 (+4.5), drop 24 (-3.5), keep 20 (+0.5), drop 22, drop 21;
    # the final -20 was not the last code measured, so it is measured again.
    plant = Plant(20.5e-3, 1e-3)
    r = trim.search(plant)
    assert plant.codes == [0, -16, -24, -20, -22, -21, -20]
    assert r.code == -20
    assert r.offset_after == pytest.approx(0.5e-3)
    assert [c for c, _ in r.steps] == plant.codes


def test_search_negative_offset_and_cached_last_measure():
    # off = -11.6 LSB: drop +16, keep +8 (-3.6), drop +12 (+0.4), keep +10, keep +11 (-0.6);
    # +11 is the last code measured, so its value is reused.
    plant = Plant(-11.6e-3, 1e-3)
    r = trim.search(plant)
    assert plant.codes == [0, 16, 8, 12, 10, 11]
    assert r.code == 11
    assert r.offset_after == pytest.approx(-0.6e-3)


def test_search_offset_below_one_lsb_keeps_code_zero():
    plant = Plant(0.3e-3, 1e-3)
    r = trim.search(plant)
    assert plant.codes == [0, -16, -8, -4, -2, -1, 0]
    assert r.code == 0
    assert r.offset_after == pytest.approx(0.3e-3)


@pytest.mark.parametrize("off,code", [(40e-3, -31), (-40e-3, 31)])
def test_search_saturates_beyond_the_range(off, code):
    r = trim.search(Plant(off, 1e-3))
    assert r.code == code
    assert r.offset_after == pytest.approx(off + 1e-3 * code)


def test_search_doubled_bit_weight_plant():
    # A plant whose offset is an odd 21.4 LSB: with a bit weighing twice what it
    # should, only even codes or codes past 31 can come out.
    plant = Plant(-21.4e-3, 1e-3)
    r = trim.search(plant)
    assert r.code == 21
    assert 0 < -r.offset_after < 1e-3


def test_trim_worst_is_the_shared_worst_seed_pick():
    assert trim.worst({1: 1.7e-3, 2: -4.2e-3, 3: 4.2e-3}) == (2, -4.2e-3)
    assert trim.worst({1: 4.2e-3, 2: 1.7e-3}) == (1, 4.2e-3)
    assert trim.worst({1: 1.7e-3, 2: 4.2e-3}) == (2, 4.2e-3)
    assert trim.worst({7: 3.0e-3, 4: -5.0e-3}) == (4, -5.0e-3)


# ---- reading ngspice logs -------------------------------------------------------

def test_values_takes_the_last_print():
    assert ngspice.read_log(CASES / "vout_ok.log", ["vout"]) == {"vout": -1.234e-3}


BAD_LOGS = ["vout_nan.log", "vout_garbled.log", "vout_truncated.log", "vout_missing.log",
            "vout_error.log", "vout_error_lower.log", "vout_aborted.log", "vout_timestep.log",
            "vout_no_such_command.log", "vout_undefined_param.log", "vout_unable_to_open.log",
            "vout_too_few_params.log", "vout_too_many_params.log", "vout_meas_failed.log",
            "vout_meas_equals_failed.log", "vout_expression_err.log", "vout_cannot_substitute.log",
            "vout_fatal.log", "no_such_log.log"]


@pytest.mark.parametrize("name", BAD_LOGS)
def test_read_log_raises_on_a_bad_log(name):
    with pytest.raises(SimulationError):
        ngspice.read_log(CASES / name, ["vout"])


def test_bad_logs_are_all_in_the_cases():
    present = {p.name for p in CASES.glob("vout_*.log")}
    assert present - {"vout_ok.log"} == set(BAD_LOGS) - {"no_such_log.log"}


@pytest.mark.parametrize("text", ["", "   \n\n"])
def test_values_raises_on_an_empty_log(text, tmp_path):
    with pytest.raises(SimulationError):
        ngspice.values(text, ["vout"])
    empty = tmp_path / "empty.log"
    empty.write_text(text)
    with pytest.raises(SimulationError):
        ngspice.read_log(empty, ["vout"])


def test_at_conditions_wants_the_run_temperature_and_supply():
    log = "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\nvsupply = 1.62\n"
    assert ngspice.at_conditions(log, -20.0, 1.62) == log
    with pytest.raises(SimulationError, match="did not report TEMP = 100"):
        ngspice.at_conditions(log, 100.0, 1.62)
    with pytest.raises(SimulationError, match="supply was 1.62 V, not 1.98 V"):
        ngspice.at_conditions(log, -20.0, 1.98)
    with pytest.raises(SimulationError):
        ngspice.at_conditions(log.splitlines()[0], -20.0, 1.62)


# ---- end to end through ngspice, on a resistor divider of its own ---------------

def test_ngspice_measure_end_to_end(tmp_path):
    # The divider plant: off = 7.3 mV, lsb = 1 mV, so code -7 leaves +0.3 mV.
    measure = trim.NgspiceMeasure((CASES / "divider_trim.sp.tmpl").read_text(), tmp_path)
    r = trim.search(measure)
    assert r.code == -7
    assert r.offset_before == pytest.approx(7.3e-3, rel=1e-6)
    assert r.offset_after == pytest.approx(0.3e-3, rel=1e-5)
    assert measure.runs == r.steps
    assert (tmp_path / "trim_m07.log").is_file() and (tmp_path / "trim_p00.sp").is_file()


def test_ngspice_measure_stops_on_a_failed_log_check(tmp_path):
    # A check that rejects every log (as the trim bench's does for a wrong supply) stops the search.
    def reject(log):
        raise SimulationError("not the run meant")
    measure = trim.NgspiceMeasure((CASES / "divider_trim.sp.tmpl").read_text(), tmp_path, check=reject)
    with pytest.raises(SimulationError):
        trim.search(measure)
    assert measure.runs == []


def test_ngspice_measure_needs_the_bits_placeholder(tmp_path):
    with pytest.raises(ValueError):
        trim.NgspiceMeasure("* no placeholder\n.end\n", tmp_path)


def test_ngspice_run_raises_on_a_failed_run(tmp_path):
    deck = (CASES / "divider_broken.sp.tmpl").read_text().replace("{bits}", trim.bit_params(0))
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "broken")
    assert (tmp_path / "broken.log").is_file()


def test_cli_prints_and_writes_the_result(tmp_path):
    out = tmp_path / "trim.json"
    proc = subprocess.run([sys.executable, "-m", "diasquare.trim",
                           "--template", str(CASES / "divider_trim.sp.tmpl"),
                           "--folder", str(tmp_path / "run"), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    got = ngspice.values(proc.stdout, ["code", "offset_before_mv", "offset_after_mv"])
    assert got["code"] == -7
    assert got["offset_before_mv"] == pytest.approx(7.3, rel=1e-5)
    assert got["offset_after_mv"] == pytest.approx(0.3, rel=1e-4)
    report = json.loads(out.read_text())
    assert report["code"] == -7 and report["bits"] == [1, 0, 0, 1, 1, 1]


def test_cli_fails_with_the_reason(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "diasquare.trim",
                           "--template", str(CASES / "divider_broken.sp.tmpl"),
                           "--folder", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert proc.returncode != 0
    assert "trim: error:" in proc.stderr
    assert "code =" not in proc.stdout


def test_project_deck_makes_includes_absolute_and_drops_named(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* a bench\n.include spice/core.spice\n.include benches/force.spice\n"
                    ".include /abs/models.spice\nr1 a b 1k\n")
    title, body = ngspice.project_deck(deck, "/root", drop=("spice/core.spice",))
    assert title == "* a bench"
    assert body == [".include /root/benches/force.spice", ".include /abs/models.spice", "r1 a b 1k"]
