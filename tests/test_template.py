"""Each template row meets the rules it cites."""
from lessonfab import template as T
from lessonfab.rules import rule


def test_grid_and_tracks():
    assert T.TRACKS * T.TRACK == T.HEIGHT == 3360 and T.TRACKS == 8
    assert T.SITE == T.M2_PITCH == 480
    assert T.DIFF_PITCH % (2 * T.GRID) == 0
    for r in T.ROWS:
        assert r.value % T.GRID == 0, r


def test_rail_width():
    assert rule("M1_a") <= T.RAIL_W <= rule("M1_e_w")
    assert T.RAIL_W // 2 >= T.CONT // 2 + rule("M1_c1")


def test_gate_track_wire():
    assert T.PAD_H * T.PAD_W >= rule("M1_d") and T.PAD_H <= rule("M1_e_w")


def test_bands():
    assert 2 * (T.N_ACTIV_BOT - rule("Gat_c")) >= rule("Gat_b")
    assert T.track_y(T.TRACK_GATE) - T.CONT // 2 - T.N_ACTIV_TOP >= rule("Cnt_e")
    assert T.WELL_EDGE - T.N_ACTIV_TOP >= max(rule("NW_d"), rule("pSD_j"))
    assert T.P_ACTIV_BOT - T.WELL_EDGE >= max(rule("NW_c"), rule("pSD_i"))
    assert T.P_ACTIV_BOT - (T.track_y(T.TRACK_GATE) + T.CONT // 2) >= rule("Cnt_e")
    assert (T.HEIGHT - T.TIE_HALF) - T.PSD_TOP >= rule("pSD_d1")
    assert T.PSD_TOP - T.P_ACTIV_TOP >= max(rule("pSD_i"), rule("pSD_c"))
    assert T.NWELL_TOP - (T.HEIGHT + T.TIE_HALF) >= rule("NW_e")
    assert T.SITE + 2 * T.NWELL_SIDE_EXT >= rule("NW_a")


def test_tap_psd():
    assert T.TAP_PSD_BOT + T.N_ACTIV_BOT >= rule("pSD_j")
    assert 2 * T.TAP_PSD_BOT >= rule("pSD_b")
    assert T.TIE_PSD ** 2 >= rule("pSD_k")
    assert T.TIE_LEN * 2 * T.TIE_HALF >= rule("Act_d")


def test_tap_pitch_is_derived_from_latch_up():
    lu = min(rule("LU_a"), rule("LU_b"))
    assert T.TAP_PITCH % T.SITE == 0
    assert (T.TAP_PITCH - T.TIE_LEN) // 2 <= lu          # midpoint within LU of a tie
    assert T.TAP_PITCH + 2 * T.SITE > 2 * lu            # and not needlessly tight


def test_well_tie_inset():
    assert T.WELL_TIE_INSET + T.NWELL_SIDE_EXT >= rule("NW_e")
    assert 2 * T.WELL_TIE_INSET >= rule("Act_b")
    tap_w = T.TAP_SITES * T.SITE
    tie = (T.WELL_TIE_INSET, tap_w - T.WELL_TIE_INSET)
    for k in range(1, T.TAP_SITES + 2):       # a tap k sites along in the row sharing VDD
        gap = k * T.SITE + tie[0] - tie[1]
        assert gap <= 0 or gap >= rule("Act_b"), k
