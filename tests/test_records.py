"""Tests of the records page generator."""

import os
import subprocess

import pytest

from atil import records
from atil.records import RecordsError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "records")
CONFIG = os.path.join(CASES, "config.toml")


def write_page(tmp_path, run="run", log="run.log"):
    out = tmp_path / "records.md"
    status = records.main(["write", "--config", CONFIG, "--run", os.path.join(CASES, run),
                           "--log", os.path.join(CASES, log), "--commit", "abc1234+changes", "--out", str(out)])
    return status, out


def test_page_carries_every_row_over(tmp_path):
    print("records: writing the page from the test run")
    status, out = write_page(tmp_path)
    assert status == 0
    text = out.read_text()

    # the stamp names the command, the script, the commit and the verdict
    assert "`make records`" in text and "atil/records.py" in text
    assert "commit abc1234+changes" in text
    assert "    SIGNOFF OPEN config (not signed off): 1 passed; open: spec\n" in text
    assert "SIGNOFF FAIL atil_core" not in text

    # rows in signoff's order, failures kept as they failed
    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Record")]
    assert [records.cells(line)[0] for line in rows] == ["gain_mismatch_fast", "gain_drift", "isum_regulation"]
    assert records.cells(rows[0])[2:] == ["at least 48, at most 52", "46.871", "dB", "fast", "49.012", "51.377",
                                          "missed on the schematic"]
    assert records.cells(rows[1])[1] == r"largest change of the chain gain \| at 100 uV"
    assert records.cells(rows[1])[-1] == "missed on the schematic"
    assert records.cells(rows[2])[1:] == ["isum_regulation", "at most 2", "1.3127", "mV", "slow", "1.0702",
                                          "1.3127", "met on the schematic"]


def test_missing_table_fails(tmp_path):
    print("records: a run without a table")
    empty = tmp_path / "run"
    (empty / "spec").mkdir(parents=True)
    with pytest.raises(RecordsError, match="cannot read"):
        records.load_table(str(empty / "spec" / "table.md"), records.load_rows(CONFIG))
    status = records.main(["write", "--config", CONFIG, "--run", str(empty), "--log", os.path.join(CASES, "run.log"),
                           "--commit", "abc1234", "--out", str(tmp_path / "records.md")])
    assert status == 1
    assert not (tmp_path / "records.md").exists()


def test_garbled_table_fails(tmp_path):
    print("records: a table with an unescaped bar")
    with pytest.raises(RecordsError, match="9 cells"):
        records.load_table(os.path.join(CASES, "garbled", "spec", "table.md"), records.load_rows(CONFIG))
    status, out = write_page(tmp_path, run="garbled")
    assert status == 1 and not out.exists()


def test_table_must_hold_every_row_once(tmp_path):
    print("records: tables with a row lost, doubled or unknown")
    lines = open(os.path.join(CASES, "run", "spec", "table.md")).read().splitlines()
    rows = records.load_rows(CONFIG)
    for text, words in (
        ("\n".join(lines[:-1]), "missing: isum_regulation"),
        ("\n".join(lines + [lines[-1]]), "once"),
        ("\n".join(lines + [lines[-1].replace("isum_regulation", "isum_supply")]), "no row"),
        ("\n".join(lines[:2]), "no table rows"),
        ("\n".join([lines[0].replace("Worst", "Value"), *lines[1:]]), "header"),
        ("\n".join([*lines[:-1], lines[-1].replace("| met on the schematic |", "|  |")]), "no status"),
    ):
        path = tmp_path / "table.md"
        path.write_text(text + "\n")
        with pytest.raises(RecordsError, match=words):
            records.load_table(str(path), rows)


def test_verdict_must_name_the_configuration(tmp_path):
    print("records: logs without this configuration's verdict")
    assert records.verdict(os.path.join(CASES, "run.log"), "config").startswith("SIGNOFF OPEN config ")
    with pytest.raises(RecordsError, match="no verdict on config"):
        records.verdict(os.path.join(CASES, "other.log"), "config")
    passed = tmp_path / "passed.log"
    passed.write_text("SIGNOFF PASS config: 5 passed\n")
    assert records.verdict(str(passed), "config") == "SIGNOFF PASS config: 5 passed"
    cut = tmp_path / "cut.log"
    cut.write_text("OPEN  spec         1 of 3 items passed, 3812 s\n")
    with pytest.raises(RecordsError, match="no SIGNOFF verdict"):
        records.verdict(str(cut), "config")
    with pytest.raises(RecordsError, match="cannot read"):
        records.verdict(str(tmp_path / "none.log"), "config")


def test_commit_marks_a_changed_tree(tmp_path, monkeypatch):
    print("records: commit of a clean and of a changed tree")
    monkeypatch.setenv("GIT_CONFIG_GLOBAL", os.devnull)
    git = ["git", "-c", "user.name=test", "-c", "user.email=test@example.com"]
    subprocess.run(git + ["init", "-q"], cwd=tmp_path, check=True)
    (tmp_path / "a.txt").write_text("one\n")
    subprocess.run(git + ["add", "a.txt"], cwd=tmp_path, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "one"], cwd=tmp_path, check=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True, check=True).stdout.strip()
    assert records.commit(tmp_path) == head

    # the page itself does not count as a change
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "records.md").write_text("page\n")
    assert records.commit(tmp_path) == head
    (tmp_path / "a.txt").write_text("two\n")
    assert records.commit(tmp_path) == head + "+changes"

    # outside a repository
    plain = tmp_path.parent / (tmp_path.name + "_plain")
    plain.mkdir()
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(RecordsError, match="cannot read the commit"):
        records.commit(plain)
