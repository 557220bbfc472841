import json

import pytest

import run_cache
import spice
from conftest import fake_tools

CELLS = """.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xin a b inner
.ends outer
.subckt unused a b
r1 a b 2k
.ends unused
"""


def deck(cells, extra="", before=""):
    return (f"title\n{before}.include {cells}\nv1 a 0 1\nxdut a 0 outer\n{extra}.control\nop\n.endc\n"
            ".end\n")


def key_of(tmp_path, name, cells_text, extra="", before=""):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(cells_text)
    return run_cache.deck_key(deck(folder / "cells.spice", extra, before), folder, [tmp_path / "kit"])


# KEY
def test_a_copy_in_another_folder_has_the_same_key(tmp_path):
    assert key_of(tmp_path, "a", CELLS) == key_of(tmp_path, "b", CELLS)


def test_a_changed_cell_that_the_deck_never_reaches_keeps_the_key(tmp_path):
    other = CELLS.replace("r1 a b 2k", "r1 a b 3k")
    assert key_of(tmp_path, "a", CELLS) == key_of(tmp_path, "b", other)


def test_a_changed_cell_two_levels_down_changes_the_key(tmp_path):
    other = CELLS.replace("r1 a b 1k", "r1 a b 1.1k")
    assert key_of(tmp_path, "a", CELLS) != key_of(tmp_path, "b", other)


def test_a_changed_deck_line_changes_the_key(tmp_path):
    assert key_of(tmp_path, "a", CELLS) != key_of(tmp_path, "b", CELLS, ".temp 125\n")


def test_a_changed_data_file_named_in_the_deck_changes_the_key(tmp_path):
    keys = []
    for name, level in (("a", "1"), ("b", "2")):
        (tmp_path / "shared.pwl").write_text(f"0 0 1n {level}\n")
        keys.append(key_of(tmp_path, name, CELLS, f"vp p 0 pwl file={tmp_path / 'shared.pwl'}\n"))
    assert keys[0] != keys[1]


def test_a_kit_file_included_twice_keys_as_once(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "cells.spice").write_text(".subckt kitcell a\n.ends kitcell\n")
    include = f".include {kit / 'cells.spice'}\n"
    once = key_of(tmp_path, "a", CELLS, include)
    assert key_of(tmp_path, "b", CELLS, include * 2) == once
    assert key_of(tmp_path, "c", CELLS, f".lib {kit / 'cells.spice'} fast\n") != once


def test_a_second_definition_of_a_name_is_ignored_as_ngspice_ignores_it(tmp_path):
    again = CELLS + ".subckt inner a b\nr1 a b 5k\n.ends inner\n"
    assert key_of(tmp_path, "a", CELLS) == key_of(tmp_path, "b", again)
    first = ".subckt inner a b\nr1 a b 5k\n.ends inner\n" + CELLS
    assert key_of(tmp_path, "c", first) != key_of(tmp_path, "d", CELLS)


def test_a_copy_of_a_kit_cell_after_the_kit_is_ignored(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "cells.spice").write_text(".subckt inner a b\nr1 a b 1k\n.ends inner\n")
    include = f".include {kit / 'cells.spice'}\n"
    copied = CELLS.replace("r1 a b 1k", "r1 a b 9k")
    assert key_of(tmp_path, "a", CELLS, before=include) == key_of(tmp_path, "b", copied, before=include)
    assert key_of(tmp_path, "c", CELLS) != key_of(tmp_path, "d", copied)


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(run_cache.CacheError, match="not a file"):
        run_cache.deck_key(deck(tmp_path / "none.spice"), tmp_path, [])


def test_an_open_subcircuit_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt inner a b\nr1 a b 1k\n")
    with pytest.raises(run_cache.CacheError, match="open"):
        run_cache.deck_key(deck(tmp_path / "cells.spice"), tmp_path, [])


# RUNS
@pytest.fixture
def counted_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in that counts its runs and writes one output file."""
    fake_tools(tmp_path, monkeypatch,
               'echo run >> "$RUN_COUNT"\necho "0 1.5" > out.dat\necho "freq = 5.625e+08"\n')
    monkeypatch.setenv("RUN_COUNT", str(tmp_path / "count.txt"))
    monkeypatch.setenv(spice.CACHE_VARIABLE, str(tmp_path / "cache"))

    def run(folder, cells_text):
        folder = tmp_path / folder
        folder.mkdir()
        (folder / "cells.spice").write_text(cells_text)
        log = spice.run(deck(folder / "cells.spice"), folder, "deck")
        return log, folder

    def runs():
        return len((tmp_path / "count.txt").read_text().split())

    return run, runs


def test_a_second_identical_run_is_taken_with_its_outputs(counted_ngspice):
    run, runs = counted_ngspice
    first, _ = run("a", CELLS)
    second, folder = run("b", CELLS.replace("r1 a b 2k", "r1 a b 3k"))
    assert runs() == 1
    assert second == first and "freq = 5.625e+08" in second
    assert (folder / "out.dat").read_text() == "0 1.5\n"
    assert (folder / "deck.log").read_text() == first


def test_a_run_that_reaches_a_changed_cell_is_simulated(counted_ngspice):
    run, runs = counted_ngspice
    run("a", CELLS)
    run("b", CELLS.replace("r1 a b 1k", "r1 a b 1.1k"))
    assert runs() == 2


def test_without_the_variable_nothing_is_stored(counted_ngspice, monkeypatch, tmp_path):
    monkeypatch.delenv(spice.CACHE_VARIABLE)
    run, runs = counted_ngspice
    run("a", CELLS)
    run("b", CELLS)
    assert runs() == 2
    assert not (tmp_path / "cache").exists()


def test_a_stored_run_without_its_output_fails(counted_ngspice, tmp_path):
    run, _ = counted_ngspice
    run("a", CELLS)
    manifest = next((tmp_path / "cache").glob(f"*/{run_cache.KEPT}"))
    kept = json.loads(manifest.read_text())
    (manifest.parent / "outputs" / kept["outputs"][0]).unlink()
    with pytest.raises(spice.SpiceError, match="unreadable"):
        run("b", CELLS)


def test_a_failed_run_is_not_stored(counted_ngspice, monkeypatch, tmp_path):
    run, runs = counted_ngspice
    program = tmp_path / "tools" / "bin" / "ngspice"
    program.write_text('#!/bin/sh\necho run >> "$RUN_COUNT"\necho "Error: no such vector"\n')
    with pytest.raises(spice.SpiceError):
        run("a", CELLS)
    with pytest.raises(spice.SpiceError):
        run("b", CELLS)
    assert runs() == 2
