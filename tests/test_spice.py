"""ngspice sessions (char/spice.py Session): the probes of a constraint search run in one
ngspice process; each gives exactly what a batch run of the same deck prints."""
from pathlib import Path

from lessonfab.build import BUILD
from lessonfab.char import sequential, spice
from lessonfab.char.corners import CORNERS


def deck(offset, shift=0):
    net = (BUILD / "pex" / "tgff_x1" / "tgff_x1_c.spice").resolve()
    return sequential._constraint_deck("tgff_x1", net, CORNERS["typ"], "setup", True, 0.0186, 0.174, [offset], shift)[0]


def test_a_session_gives_the_batch_runs_numbers_in_one_process(manifest, tmp_path):
    offsets = (0.3, 0.05, -0.2)     # captures, near the edge, too late: a measure that fails is missing in both
    batch = [spice.measures(spice.run_deck(deck(o), tmp_path / f"b{i}")) for i, o in enumerate(offsets)]
    with spice.session() as s:
        got = []
        for i, o in enumerate(offsets):
            got.append(spice.measures(s.run(deck(o), tmp_path / f"s{i}")))
            pid = s.proc.pid if i == 0 else pid
            assert s.proc.pid == pid          # the same process: only the D source was altered
    meas = lambda m: {k: v for k, v in m.items() if k.endswith("_0")}   # batch logs also print "Stack = 0 bytes"
    assert [meas(m) for m in got] == [meas(m) for m in batch]
    assert batch[0]["cq_0"] is not None and batch[-1].get("cq_0") is None


def test_a_session_restarts_for_another_circuit_and_ends_its_process(manifest, tmp_path):
    with spice.session() as s:
        s.run(deck(0.3), tmp_path / "a")
        first = s.proc
        other = deck(0.3).replace("CL0 q0 0 5e-15", "CL0 q0 0 6e-15")
        m = spice.measures(s.run(other, tmp_path / "b"))
        assert s.proc is not first and first.poll() is not None and m["cq_0"] is not None
        last = s.proc
    assert last.poll() is not None
