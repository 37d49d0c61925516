"""CI's damage on several cells: two inputs of an asymmetric cell swapped (D and CLK of
every flip-flop, cfgmux2_x1's configuration bit S and data input A0), and an inner
node cut. Each must fail LVS against the hand-written CDL and the function check after
extraction. (Space cuts, removed contacts, moved LEF pins and halved Liberty delays are
in test_verify.py and test_views.py, each on several cells.)"""
from concurrent.futures import ThreadPoolExecutor

import pytest

from lessonfab.build import write_lib
from lessonfab.cells import REGISTRY
from lessonfab.char.functional import check as functional_check
from lessonfab.context import between_taps
from lessonfab.verify.damage import cut_net, swap_pin_labels
from lessonfab.verify.lvs import context_netlist, run_lvs
from lessonfab.verify.pex import extract

SWAP = [(n, "D", "CLK") for n in ("tgff_x1", "tspc15_x1", "lrff_x1", "tgffr_x1") if n in REGISTRY] + \
    [(n, "D", "RESET_B") for n in ("tgffr_x1",) if n in REGISTRY] + \
    [(n, "S", "A0") for n in ("cfgmux2_x1",) if n in REGISTRY]   # lab 5: configuration bit and data input
CUT = [(n, net) for n, net in (("buf_x2", "n1"), ("tgff_x1", "m"), ("tspc15_x1", "X"), ("lrff_x1", "X"),
                               ("tgffr_x1", "m"), ("tgffr_x1", "RESET_B")) if n in REGISTRY]


def lvs_and_function(name, bad, work):
    top, cells, order = between_taps(name, bad)
    top.name = f"ctx_{name}_damaged"
    gds = write_lib(cells, work / "ctx.gds")
    net = work / "ctx.cdl"
    net.write_text(context_netlist(top.name, order, {n: REGISTRY[n].cdl.read_text() for n in order}))
    lvs = run_lvs(gds, net, top.name, work / "lvs")
    p = extract(name, write_lib([bad.to_gdstk()], work / f"{name}.gds"), REGISTRY[name].cdl, work / "pex")
    func = functional_check(name, p.c_only.resolve(), "typ", work / "func")
    return lvs.match, func.ok, func.detail


@pytest.fixture(scope="module")
def damaged(manifest, tmp_path_factory):
    """Every damaged copy through LVS and the function check, side by side on the cores
    this run may use (each is a few tool runs in a row, ~20 s)."""
    from lessonfab import cost
    jobs = {("swap", n, a, b): swap_pin_labels(REGISTRY[n].make(), a, b) for n, a, b in SWAP}
    jobs.update({("cut", n, net): cut_net(REGISTRY[n].make(), net) for n, net in CUT})
    with ThreadPoolExecutor(cost.cores()) as ex:
        futs = {k: ex.submit(lvs_and_function, k[1], bad, tmp_path_factory.mktemp(k[0])) for k, bad in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("name, a, b", SWAP)
def test_swapped_inputs_fail_lvs_and_simulation(damaged, name, a, b):
    lvs_ok, func_ok, detail = damaged[("swap", name, a, b)]
    assert lvs_ok is False and func_ok is False, (name, detail)


@pytest.mark.parametrize("name, net", CUT)
def test_cut_inner_node_fails_lvs_and_simulation(damaged, name, net):
    lvs_ok, func_ok, detail = damaged[("cut", name, net)]
    assert lvs_ok is False and func_ok is False, (name, net, detail)
