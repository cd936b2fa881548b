import fcntl
import json

import pytest

from rxfe import store

DECK = "title\n.include {header}\n.include {cells}\nV1 a 0 1\n.end\n"


@pytest.fixture(autouse=True)
def quiet_environment(monkeypatch, tmp_path):
    # No .spiceinit of the machine's enters the keys, and ngspice's version is not asked for.
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setattr(store, "_ngspice_version", lambda: "ngspice-test")


def bench_folder(tmp_path, name, cells="R1 a b 1k\n", comment="* the cells of bench one\n"):
    """A run folder with its own header and cells files, as signoff gives each bench."""
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text("* tt\n.temp 27\n")
    (folder / "cells.spice").write_text(comment + cells)
    deck = DECK.format(header=folder / "header.spice", cells=folder / "cells.spice")
    return folder / "run", deck


class Runner:
    """Stands in for ngspice: writes a log and a data file, and counts its runs."""

    def __init__(self, log="gain_db = 33.0\n", fail=False):
        self.calls, self.log, self.fail = 0, log, fail

    def __call__(self, deck_text, folder, name):
        self.calls += 1
        if self.fail:
            raise RuntimeError("ngspice stopped")
        (folder / f"{name}.sp").write_text(deck_text)
        (folder / f"{name}.log").write_text(self.log)
        (folder / f"{name}.err").write_text("")
        (folder / "noise_summary.txt").write_text(f"run {self.calls}\n")
        return self.log


def test_same_content_by_other_paths_runs_once(tmp_path):
    first, deck_one = bench_folder(tmp_path, "trim")
    second, deck_two = bench_folder(tmp_path, "p1db", comment="* the cells of bench two\n")
    assert deck_one != deck_two
    runner = Runner()
    assert store.run(deck_one, first, "chain", tmp_path / "store", runner) == "gain_db = 33.0\n"
    assert store.run(deck_two, second, "level50", tmp_path / "store", runner) == "gain_db = 33.0\n"
    assert runner.calls == 1
    assert (second / "level50.log").read_text() == "gain_db = 33.0\n"
    assert (second / "level50.sp").read_text() == deck_two
    assert (second / "noise_summary.txt").read_text() == "run 1\n"
    assert "first run in" in (second / "level50.stored").read_text()


def test_other_content_runs_again(tmp_path):
    # A resistor twice as large, a changed header, or a changed deck line each makes a new key.
    first, deck_one = bench_folder(tmp_path, "one")
    second, deck_two = bench_folder(tmp_path, "two", cells="R1 a b 2k\n")
    runner = Runner()
    store.run(deck_one, first, "chain", tmp_path / "store", runner)
    store.run(deck_two, second, "chain", tmp_path / "store", runner)
    assert runner.calls == 2
    key = store.inputs_key(deck_one, first)
    assert store.inputs_key(deck_one.replace("V1 a 0 1", "V1 a 0 2"), first) != key
    (first.parent / "header.spice").write_text("* tt\n.temp 28\n")
    assert store.inputs_key(deck_one, first) != key


def test_lib_section_and_nested_include_enter_the_key(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "models.lib").write_text(".lib typ\n.include inner.lib\n.endl\n")
    (tmp_path / "inner.lib").write_text(".model n nmos vto=0.4\n")
    deck = f"title\n.lib {tmp_path / 'models.lib'} typ\n.end\n"
    key = store.inputs_key(deck, folder)
    assert store.inputs_key(deck.replace(" typ\n.end", " fast\n.end"), folder) != key
    (tmp_path / "inner.lib").write_text(".model n nmos vto=0.8\n")
    assert store.inputs_key(deck, folder) != key


def test_spiceinit_and_its_models_enter_the_key(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    init = tmp_path / "init"
    init.mkdir()
    (tmp_path / "model.osdi").write_bytes(b"\x01\x02")
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi {tmp_path / 'model.osdi'}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    key = store.inputs_key("title\n.end\n", folder)
    (tmp_path / "model.osdi").write_bytes(b"\x01\x03")
    assert store.inputs_key("title\n.end\n", folder) != key
    assert store.inputs_key("title\n.end\n", folder, version="ngspice-other") != store.inputs_key("title\n.end\n",
                                                                                                    folder)


def test_missing_include_runs_without_the_store(tmp_path):
    runner = Runner()
    deck = "title\n.include /no/such/file.spice\n.end\n"
    store.run(deck, tmp_path / "a", "chain", tmp_path / "store", runner)
    store.run(deck, tmp_path / "b", "chain", tmp_path / "store", runner)
    assert runner.calls == 2
    assert not list((tmp_path / "store").glob("*")) if (tmp_path / "store").exists() else True


def test_failed_run_is_not_kept(tmp_path):
    first, deck = bench_folder(tmp_path, "one")
    with pytest.raises(RuntimeError):
        store.run(deck, first, "chain", tmp_path / "store", Runner(fail=True))
    runner = Runner()
    store.run(deck, first, "chain", tmp_path / "store", runner)
    assert runner.calls == 1


def kept_entry(tmp_path):
    first, deck = bench_folder(tmp_path, "one")
    store.run(deck, first, "chain", tmp_path / "store", Runner())
    entry = tmp_path / "store" / store.inputs_key(deck, first)
    return entry, deck


def test_damaged_file_fails(tmp_path):
    entry, deck = kept_entry(tmp_path)
    (entry / "files" / "noise_summary.txt").write_text("run 2\n")
    with pytest.raises(store.StoreError):
        store.run(deck, tmp_path / "again", "chain", tmp_path / "store", Runner())


def test_missing_file_fails(tmp_path):
    entry, deck = kept_entry(tmp_path)
    (entry / "files" / "run.log").unlink()
    with pytest.raises(store.StoreError):
        store.run(deck, tmp_path / "again", "chain", tmp_path / "store", Runner())


def test_garbled_manifest_fails(tmp_path):
    entry, deck = kept_entry(tmp_path)
    (entry / store.MANIFEST).write_text("{not json")
    with pytest.raises(store.StoreError):
        store.run(deck, tmp_path / "again", "chain", tmp_path / "store", Runner())
    (entry / store.MANIFEST).write_text(json.dumps({"format": store.FORMAT, "files": {}}))
    with pytest.raises(store.StoreError):
        store.run(deck, tmp_path / "again", "chain", tmp_path / "store", Runner())


def test_kept_log_with_an_error_fails(tmp_path):
    first, deck = bench_folder(tmp_path, "one")
    store.run(deck, first, "chain", tmp_path / "store", Runner(log="Error: no such vector v(a)\n"))
    with pytest.raises(store.StoreError):
        store.run(deck, tmp_path / "again", "chain", tmp_path / "store", Runner())


def test_run_holds_the_key_lock(tmp_path):
    first, deck = bench_folder(tmp_path, "one")
    lock_path = tmp_path / "store" / f"{store.inputs_key(deck, first)}.lock"
    held = []

    def runner(deck_text, folder, name):
        with open(lock_path) as other:
            try:
                fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
                held.append(False)
            except BlockingIOError:
                held.append(True)
        return Runner()(deck_text, folder, name)

    store.run(deck, first, "chain", tmp_path / "store", runner)
    assert held == [True]
