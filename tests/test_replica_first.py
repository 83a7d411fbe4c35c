"""Within a mismatch sample, ngspice draws each device's mismatch in the order of the deck. The replica's
trials, its loss-rail ramp and the array's ramp must therefore all start with the replica, so that one
sample sees one replica. These slow sleep decks also integrate with Gear (bench.GEAR). Each deck is
captured here instead of being run."""
import numpy as np
import pytest

from rfmeas import bench, pattern, spice


class Captured(Exception):
    pass


@pytest.fixture
def decks(monkeypatch, tmp_path):
    seen = []

    def capture(deck, folder, name="run", minutes=30):
        seen.append(deck)
        raise Captured()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "run", capture)
    monkeypatch.setattr(bench, "replica_state", lambda rail, name="replica_state": {"q": 1.0, "qb": rail})
    return seen


def first_instance(deck):
    """The subcircuit of the first instance at the top level of the deck, outside every .subckt."""
    depth = 0
    for line in deck.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word.startswith("x"):
            return [token for token in line.split() if "=" not in token][-1]
    return None


def test_instances_are_read_in_order():
    deck = "title\n.subckt rf_buf a b\nX1 a b c d sg13_lv_nmos w=1u\n.ends rf_buf\nV1 a 0 1\nXB a b rf_buf\nXREP a b rf_replica\n.end"
    assert first_instance(deck) == "rf_buf"
    assert first_instance(deck.replace("XB a b rf_buf\n", "")) == "rf_replica"
    assert first_instance("title\nV1 a 0 1\n.end") is None


@pytest.mark.parametrize("build", [
    lambda: bench.replica_sleep_run(0.5, "trial", 30e-3),
    lambda: bench.replica_loss_rail("replica"),
    lambda: bench.cells_sweep(np.array([0.15, 0.16]), "cells", pattern.checkerboard(16, 16)),
], ids=["trial", "loss_rail", "array_ramp"])
def test_replica_is_drawn_first(decks, build):
    with pytest.raises(Captured):
        build()
    assert first_instance(decks[-1]) == "rf_replica"


@pytest.mark.parametrize("build", [
    lambda: bench.replica_sleep_run(0.5, "trial", 30e-3),
    lambda: bench.replica_loss_rail("replica"),
    lambda: bench.cells_sweep(np.array([0.15, 0.16]), "cells", pattern.checkerboard(16, 16)),
], ids=["trial", "loss_rail", "array_ramp"])
def test_slow_sleep_decks_integrate_with_gear(decks, build):
    with pytest.raises(Captured):
        build()
    options = [line for line in decks[-1].splitlines() if line.lower().startswith(".option")]
    assert any("method=gear" in line.lower() for line in options)


def test_replica_settling_integrates_with_gear(monkeypatch, tmp_path):
    seen = []

    def capture(deck, folder, name="run", minutes=30):
        seen.append(deck)
        raise Captured()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "run", capture)
    with pytest.raises(Captured):
        bench.replica_state(0.5)
    assert bench.GEAR in seen[0].splitlines()
    assert first_instance(seen[0]) == "rf_replica"
