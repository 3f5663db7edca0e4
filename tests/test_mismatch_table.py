"""Mismatch table of regulation seeds against the split-supply case."""

import os

import pytest

from purepump import mismatch_table
from purepump.waveform import Waveform, read_raw

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SPLIT = read_raw(os.path.join(CASES, "skip_split.raw"))


def shifted(offset):
    """The split case with its output moved by offset."""
    columns = {name: SPLIT[name] for name in SPLIT.names()}
    columns["time"] = SPLIT.time
    columns["v(vout)"] = SPLIT["v(vout)"] + offset
    return Waveform(columns)


def run_folder(tmp_path, offsets, nominal=True, seeds=True):
    """A signoff sim folder: a sample a seed, its output moved by offsets."""
    waves = {}
    points = {f"tt_iload_40u_sel_1.0_sample_{number}": offset for number, offset in enumerate(offsets, 1)}
    if nominal:
        points["tt_iload_40u_sel_1.0"] = 0.0
    for name, offset in points.items():
        run = tmp_path / "run" / "spec" / "regulation" / name
        run.mkdir(parents=True)
        number = name.rpartition("_")[2]
        if seeds:
            (run / "run.sp").write_text(f"title\n.option seed={number} reltol=1e-4\n.end\n")
        (run / "regulation.raw").write_text("")
        waves[str(run / "regulation.raw")] = shifted(offset)
    return tmp_path / "run", waves


@pytest.mark.parametrize("offsets", [(0.01, -0.02, 0.0), (-0.02, 0.01, 0.0)])
def test_table_of_seeds_with_least_and_largest(tmp_path, monkeypatch, offsets):
    folder, waves = run_folder(tmp_path, offsets)
    monkeypatch.setattr(mismatch_table, "read_raw", lambda path: waves[path])
    out = tmp_path / "table.csv"
    assert mismatch_table.main(["table", str(folder), str(out), "--samples", "3", "--stop", "9e-6", "--command", "make x"]) == 0
    lines = out.read_text().splitlines()
    print("\n".join(lines))
    assert lines[1] == "# command: make x"
    assert lines[2].startswith("# commit: ")
    assert lines[4] == "sample,seed,vout_mean_v,ripple_mv,efficiency_pct,window_us"
    rows = {line.split(",")[0]: line.split(",")[1:] for line in lines[5:]}
    assert list(rows) == ["1", "2", "3", "min", "max", "nominal"]
    assert [float(rows[str(number)][1]) for number in (1, 2, 3)] == pytest.approx([3.0 + x for x in offsets])
    assert rows["2"][0] == "2"
    assert float(rows["min"][1]) == pytest.approx(2.98)
    assert float(rows["max"][1]) == pytest.approx(3.01)
    assert float(rows["max"][2]) == pytest.approx(80.0)
    # efficiency follows the output: the load's power is VOUT times 40 uA
    assert float(rows["min"][3]) == pytest.approx(39.5257 * 2.98 / 3.0, rel=1e-4)
    assert float(rows["max"][3]) == pytest.approx(39.5257 * 3.01 / 3.0, rel=1e-4)
    assert float(rows["nominal"][1]) == pytest.approx(3.0)


def test_missing_sample_fails(tmp_path, monkeypatch):
    folder, waves = run_folder(tmp_path, (0.01, 0.0))
    monkeypatch.setattr(mismatch_table, "read_raw", lambda path: waves[path])
    out = tmp_path / "table.csv"
    assert mismatch_table.main(["table", str(folder), str(out), "--samples", "3", "--stop", "9e-6", "--command", "x"]) == 1
    assert not out.exists()


def test_garbled_run_fails(tmp_path):
    folder, _ = run_folder(tmp_path, (0.01, 0.0))
    out = tmp_path / "table.csv"
    # the raw files are empty
    assert mismatch_table.main(["table", str(folder), str(out), "--samples", "2", "--stop", "9e-6", "--command", "x"]) == 1
    assert not out.exists()


def test_run_without_seed_fails(tmp_path, monkeypatch):
    folder, waves = run_folder(tmp_path, (0.01, 0.0), seeds=False)
    monkeypatch.setattr(mismatch_table, "read_raw", lambda path: waves[path])
    out = tmp_path / "table.csv"
    assert mismatch_table.main(["table", str(folder), str(out), "--samples", "2", "--stop", "9e-6", "--command", "x"]) == 1
    assert not out.exists()


def test_run_stopped_early_fails(tmp_path, monkeypatch):
    folder, waves = run_folder(tmp_path, (0.01, 0.0))
    monkeypatch.setattr(mismatch_table, "read_raw", lambda path: waves[path])
    out = tmp_path / "table.csv"
    end = SPLIT.time[-1]
    arguments = ["table", str(folder), str(out), "--samples", "2", "--command", "x", "--commit", "abc1234"]
    # every seed stopped early: no table
    assert mismatch_table.main(arguments + ["--stop", f"{end * 1.001:g}"]) == 1
    assert not out.exists()
    assert mismatch_table.main(arguments + ["--stop", f"{end:g}"]) == 0
    assert "# commit: abc1234" in out.read_text().splitlines()


def test_one_seed_stopped_early_is_a_listed_miss(tmp_path, monkeypatch):
    folder, waves = run_folder(tmp_path, (0.01, -0.02, 0.0))
    end = SPLIT.time[-1]
    stopped = str(folder / "spec" / "regulation" / "tt_iload_40u_sel_1.0_sample_2" / "regulation.raw")
    short = {name: SPLIT[name][SPLIT.time < end / 2] for name in SPLIT.names()}
    short["time"] = SPLIT.time[SPLIT.time < end / 2]
    waves[stopped] = Waveform(short)
    (tmp_path / "run" / "spec" / "regulation" / "tt_iload_40u_sel_1.0_sample_2" / "run.log").write_text(
        "doAnalyses: TRAN:  Timestep too small; trouble with node \"clk\"\n")
    monkeypatch.setattr(mismatch_table, "read_raw", lambda path: waves[path])
    out = tmp_path / "table.csv"
    arguments = ["table", str(folder), str(out), "--samples", "3", "--command", "x", "--commit", "abc1234"]
    assert mismatch_table.main(arguments + ["--stop", f"{end:g}"]) == 1
    lines = out.read_text().splitlines()
    print("\n".join(lines))
    rows = {line.split(",")[0]: line.split(",")[1:] for line in lines if not line.startswith("#")}
    assert rows["2"] == ["2", "", "", "", ""]
    assert float(rows["min"][1]) == pytest.approx(3.0)
    assert float(rows["max"][1]) == pytest.approx(3.01)
    assert any(line.startswith("# miss, sample 2: no value") and "Timestep too small" in line for line in lines)
