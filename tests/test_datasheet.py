"""The datasheet's readers on small run folders written here: a missing or partial input must stop them."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))
import make_datasheet  # noqa: E402
import sweep  # noqa: E402
from runs import MissingInput, Row, RunFolder, read_columns, read_pending, read_values  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold")


def row(name="bandwidth", maximum=None, minimum=100.0, corners=CORNERS, samples=0, statistic="worst"):
    return Row(name=name, figure=f"ac.{name}", unit="MHz", about="", minimum=minimum, maximum=maximum,
               corners=tuple(corners), samples=samples, statistic=statistic, stretch=False, source="test")


def run_folder(tmp_path, lines, name="run"):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    (folder / "commit.txt").write_text("c1047da\n")
    return RunFolder(folder, "test run")


def test_missing_folder_is_named(tmp_path):
    with pytest.raises(MissingInput, match=r"run folder .*nothing_here is missing"):
        RunFolder(tmp_path / "nothing_here", "test run")


def test_missing_commit_is_named(tmp_path):
    folder = run_folder(tmp_path, [])
    (folder.path / "commit.txt").unlink()
    with pytest.raises(MissingInput, match="commit.txt is missing"):
        folder.commit()


def test_commit_is_a_commit_or_says_why_not(tmp_path):
    folder = run_folder(tmp_path, [])
    assert folder.commit() == "c1047da"
    (folder.path / "commit.txt").write_text("not recorded: made before its make target wrote commit.txt\n")
    assert folder.commit().startswith("not recorded: ")
    (folder.path / "commit.txt").write_text("HEAD\n")
    with pytest.raises(MissingInput, match="not a commit"):
        folder.commit()


def test_worst_is_the_least_margin_in_both_orders(tmp_path):
    for values in ((101.5, 110.0), (110.0, 101.5)):
        lines = [f"bandwidth,{c},{v},MHz,configured" for c, v in zip(CORNERS, values + (120.0, 115.0, 112.0))]
        got = make_datasheet.measured(run_folder(tmp_path, lines, name=f"run{values[0]}").values(), row(), "test run")
        assert got[0] == 101.5
    low = row(name="power", minimum=None, maximum=1.6, corners=["tt"])
    folder = run_folder(tmp_path, ["power,tt,1.541,mW,configured"], name="power")
    assert make_datasheet.measured(folder.values(), low, "test run") == (1.541, "tt")


def test_absent_corner_stops_with_its_name(tmp_path):
    lines = [f"bandwidth,{c},110,MHz,configured" for c in CORNERS if c != "ss_hot"]
    with pytest.raises(MissingInput, match="row bandwidth has no value at ss_hot"):
        make_datasheet.measured(run_folder(tmp_path, lines).values(), row(), "test run")


def test_absent_sample_stops_with_its_name(tmp_path):
    sampled = row(name="offset_trimmed", minimum=None, maximum=0.75, corners=["tt"], samples=3)
    lines = [f"offset_trimmed,tt sample {k},0.3,% FS,configured" for k in (1, 3)]
    with pytest.raises(MissingInput, match="tt sample 2"):
        make_datasheet.measured(run_folder(tmp_path, lines).values(), sampled, "test run")


def test_statistic_row_wants_one_value_a_corner(tmp_path):
    spread = row(name="feedthrough", minimum=None, maximum=4.0, corners=["tt"], samples=30, statistic="3sigma")
    folder = run_folder(tmp_path, ["feedthrough,\"tt, 3sigma of 30 samples\",3.17,% FS,configured"])
    assert make_datasheet.measured(folder.values(), spread, "test run")[0] == 3.17
    folder = run_folder(tmp_path, ["feedthrough,\"tt, 3sigma of 20 samples\",3.17,% FS,configured"], name="short")
    with pytest.raises(MissingInput, match="3sigma of 30 samples"):
        make_datasheet.measured(folder.values(), spread, "test run")


def cells(point, extracted=True):
    point.mkdir(parents=True, exist_ok=True)
    (point / "cells.spice").write_text("* The cells of bench ac\n" + ("* core, extracted by Magic\n" if extracted else "* core\n"))


def test_core_netlist_is_read_from_every_run(tmp_path):
    folder = run_folder(tmp_path, [])
    for corner in CORNERS:
        cells(folder.path / "spec/ac" / corner)
    assert folder.core_netlist("ac") == "extracted"
    cells(folder.path / "spec/ac/ss_hot", extracted=False)
    with pytest.raises(MissingInput, match=r"in different ways: \['extracted', 'schematic'\]"):
        folder.core_netlist("ac")
    with pytest.raises(MissingInput, match="no run of noise"):
        folder.core_netlist("noise")


def test_block_bench_without_the_core(tmp_path):
    folder = run_folder(tmp_path, [])
    point = folder.path / "spec/cmp_offset/tt"
    point.mkdir(parents=True)
    (point / "cells.spice").write_text("* The cells of bench cmp_offset\n* cmp\n.subckt cmp a b\n.ends\n")
    assert folder.core_netlist("cmp_offset") == "none"


def test_garbled_values_line_is_named(tmp_path):
    folder = run_folder(tmp_path, ["bandwidth,tt,fast,MHz,configured"])
    with pytest.raises(MissingInput, match="line 2 cannot be read"):
        folder.values()


def test_pending_row_is_shown_and_an_unlisted_one_stops(tmp_path, monkeypatch):
    class Runs:
        macro = run_folder(tmp_path, [])
        values = {"macro": {}}
        pending = read_pending_text(tmp_path, "diasquare:spec:model_error   not built yet: the model bench\n")
    sheet = make_datasheet.Sheet.__new__(make_datasheet.Sheet)
    sheet.runs = Runs
    got, reason = sheet.extracted(row(name="model_error", minimum=None, maximum=1.0, corners=["tt"]), "macro")
    assert got is None and reason == "not built yet: the model bench"
    with pytest.raises(MissingInput, match="row bandwidth has no value .* signoff/pending does not list it"):
        sheet.extracted(row(), "macro")


def read_pending_text(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_pending(path)


def test_log_value_missing_or_garbled(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("err_pct = 0.41\nk = nan\n")
    assert read_values(log, ["err_pct"])["err_pct"] == 0.41
    with pytest.raises(MissingInput, match="no line 'bw_mhz = number'"):
        read_values(log, ["bw_mhz"])
    with pytest.raises(MissingInput, match="k = nan is not finite"):
        read_values(log, ["k"])
    with pytest.raises(MissingInput, match="is missing"):
        read_values(tmp_path / "absent.log", ["k"])


def test_wrdata_columns(tmp_path):
    data = tmp_path / "noise_density.txt"
    data.write_text(" frequency inoise_spectrum onoise_spectrum\n 1e5 5e-8 7e-8\n 1e6 4.5e-8 6e-8\n")
    assert read_columns(data, ["frequency", "inoise_spectrum"])["inoise_spectrum"] == [5e-8, 4.5e-8]
    data.write_text(" frequency inoise_spectrum\n 1e5 5e-8\n 1e6\n")
    with pytest.raises(MissingInput, match="line 3 has 1 numbers for 2 columns"):
        read_columns(data, ["frequency", "inoise_spectrum"])


def sweep_folder(tmp_path, skip=None, ran_rsrc=None):
    lines, folder = [], tmp_path / "sweep"
    for c in sweep.CLOAD_FF:
        for r in sweep.RSRC_OHM:
            if (c, r) == skip:
                continue
            where = f"ss_hot cload={c * 1e-15:g} rsrc={r}"
            lines.append(f"bandwidth,{where},{120 - c / 10 - r / 100},MHz,configured")
            cells(folder / "spec/ac" / f"p_{c:g}_{r:g}")
            point = folder / "spec/ac_curves" / f"p_{c:g}_{r:g}"
            cells(point)
            (point / "run.log").write_text(f"cload_ff = {c}\nrsrc_ohm = {ran_rsrc or r}\n")
    (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return RunFolder(folder, "bandwidth sweep run")


def test_sweep_reads_every_point(tmp_path):
    grid = sweep.read(sweep_folder(tmp_path))
    assert grid[(250.0, 750.0)] == pytest.approx(120 - 25 - 7.5)
    assert len(grid) == 12


def test_sweep_missing_point_is_named(tmp_path):
    with pytest.raises(MissingInput, match="no bandwidth .* at 300 fF and 1000 Ohm"):
        sweep.read(sweep_folder(tmp_path, skip=(300.0, 1000.0)))


def test_sweep_that_did_not_move_rsrc_stops(tmp_path):
    with pytest.raises(MissingInput, match="no ac_curves run shows the load and source of 200 fF and 250 Ohm"):
        sweep.read(sweep_folder(tmp_path, ran_rsrc=500.0))


def selfcal_sheet(tmp_path, counts):
    folder = run_folder(tmp_path, [], name="selfcal")
    for corner, count in counts.items():
        for k in range(1, count + 1):
            point = folder.path / f"spec/selfcal/{corner}_sample_{k}"
            cells(point)
            (point / "command.log").write_text(
                f"offset_before_pct = {k:.1f}\noffset_pct = 0.{k}\nsearch_offset_pct = 0.2\n"
                f"code_diff = {k % 2}\ncal_time_us = 36.74\n")

    class Runs:
        selfcal = folder
        selfcal_samples = 3
    sheet = make_datasheet.Sheet.__new__(make_datasheet.Sheet)
    sheet.runs = Runs
    sheet.netlists = {}
    return sheet


def test_selfcal_population_reads_every_sample(tmp_path):
    text = selfcal_sheet(tmp_path, {"tt": 3, "ff_hot": 3}).selfcal_population()
    lines = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ff_hot")]
    assert len(lines) == 2
    assert "0.200 / 0.100 / 0.300" in lines[0] and "| 1 / 2 / 0 |" in lines[0]


def test_selfcal_population_short_of_samples_stops(tmp_path):
    with pytest.raises(MissingInput, match="2 samples at ff_hot, not 3"):
        selfcal_sheet(tmp_path, {"tt": 3, "ff_hot": 2}).selfcal_population()
