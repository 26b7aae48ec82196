"""Results shared between benches: keys from the deck's content, computed once under a lock."""

import threading
import time

import pytest

from golf import shared
from golf.shared import SharedError, deck_text, folder_of, key, once


def _deck(folder, header="* tt\n.temp 27\n", cells="* The cells of bench trim\nR1 a 0 1k\n"):
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    deck = folder / "bench.spice"
    deck.write_text(f"* golf command bench\n.include {folder / 'header.spice'}\n"
                    f".include {folder / 'cells.spice'}\n.include /opt/pdk/models.spice\nV1 a 0 dc 1\n")
    return deck


def test_once_computes_on_a_miss_and_reads_on_a_hit(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"fcode": 58, "q": 9.632}

    assert once("k", compute, tmp_path) == {"fcode": 58, "q": 9.632}
    assert once("k", compute, tmp_path) == {"fcode": 58, "q": 9.632}
    assert len(calls) == 1
    assert once("other", lambda: -35.56, tmp_path) == -35.56


def test_a_failed_computation_is_not_stored(tmp_path):
    def fail():
        raise RuntimeError("trim failed")

    with pytest.raises(RuntimeError, match="trim failed"):
        once("k", fail, tmp_path)
    assert once("k", lambda: 7, tmp_path) == 7


def test_garbled_or_foreign_entry_fails(tmp_path):
    (tmp_path / "garbled.pickle").write_bytes(shared.MAGIC + b"not a pickle")
    with pytest.raises(SharedError, match="can't be read"):
        once("garbled", lambda: 1, tmp_path)
    (tmp_path / "foreign.pickle").write_bytes(b"\x80\x04K\x01.")
    with pytest.raises(SharedError, match="not one of ours"):
        once("foreign", lambda: 1, tmp_path)


def test_two_benches_at_once_compute_once(tmp_path):
    calls = []
    results = []

    def compute():
        calls.append(1)
        time.sleep(0.3)
        return 2.0042

    threads = [threading.Thread(target=lambda: results.append(once("k", compute, tmp_path))) for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert results == [2.0042, 2.0042] and len(calls) == 1


def test_key_reads_included_files_and_skips_comments(tmp_path):
    one, two = tmp_path / "trim", tmp_path / "noise"
    one.mkdir()
    two.mkdir()
    # benches differ in their folders and comment lines only: one key
    first = key(_deck(one), one, "trim")
    assert key(_deck(two, cells="* The cells of bench noise\nR1 a 0 1k\n"), two, "trim") == first
    # a changed included file, another tag, or another corner's header: another key
    assert key(_deck(two, cells="R1 a 0 2k\n"), two, "trim") != first
    assert key(_deck(one), one, "two-tone") != first
    assert key(_deck(two, header=".temp -40\n"), two, "trim") != first
    # a file outside the run folder stays a path
    assert ".include /opt/pdk/models.spice" in deck_text(one / "bench.spice", (one,))


def test_seed_is_left_out_only_with_mismatch_off(tmp_path):
    one, two = tmp_path / "sample_1", tmp_path / "sample_2"
    one.mkdir()
    two.mkdir()
    header = ".param MC_MM_SWITCH=1\n.option seed={}\n.temp -40\n"
    deck_one = _deck(one, header=header.format(1))
    deck_two = _deck(two, header=header.format(2))
    assert key(deck_one, one, "trim", mismatch_off=True) == key(deck_two, two, "trim", mismatch_off=True)
    assert key(deck_one, one, "trim") != key(deck_two, two, "trim")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SharedError, match="no deck"):
        key(tmp_path / "bench.spice", tmp_path, "trim")


def test_benches_of_one_run_share_one_folder(tmp_path):
    run = tmp_path / "build/signoff/golf"
    assert folder_of(run / "spec/trim/tt") == run / "shared"
    assert folder_of(run / "spec/yield/ss_cold_sample_2") == run / "shared"
    assert folder_of(tmp_path / "golf.sim.im3/spec/im3/ff_hot") == tmp_path / "golf.sim.im3/shared"
    # a folder outside a signoff run shares with itself only
    assert folder_of(tmp_path / "im3_split/tt") == tmp_path / "im3_split/tt/shared"
