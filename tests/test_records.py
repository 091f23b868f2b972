"""The long records' model: two-pole loop and its loss, modelled dies, the records' reading
of run folders. Known answers, tight enough for a factor of 2 or a swapped sign; missing or
garbled inputs fail."""


import numpy as np
import pytest

from anicor import attenuation, dies, records, trim, twopole


# ---- anicor.twopole ---------------------------------------------------------------------
@pytest.mark.parametrize("f1,fc", [(127e3, 10e3), (280e3, 30e3), (280e3, 100e3), (50e3, 1e3)])
def test_single_pole_loss_is_the_closed_form(f1, fc):
    assert float(twopole.loss(f1, np.inf, fc)) == pytest.approx(
        attenuation.e_closed_form(f1, fc), abs=2e-6)


def test_the_loss_near_five_percent_at_127_khz():
    e = float(twopole.loss(127e3, np.inf, 10e3))
    assert 0.0495 < e < 0.0505          # a factor of 2 reads 2.5 or 10 %


@pytest.mark.parametrize("f1,f2,fc", [(138e3, 4.4e6, 10e3), (100e3, 2.1e6, 1e3),
                                      (185e3, 5e6, 100e3), (120e3, 300e3, 10e3)])
def test_two_pole_loss_is_the_harmonic_sum(f1, f2, fc):
    want = attenuation.e_from_response(lambda f: twopole.response(f, f1, f2), fc)
    assert float(twopole.loss(f1, f2, fc)) == pytest.approx(want, abs=2e-6)


def test_loss_works_elementwise():
    f1 = np.array([[100e3, 140e3], [185e3, 1e6]])
    e = twopole.loss(f1, 4e6, 10e3)
    assert e.shape == (2, 2)
    for i in range(2):
        for j in range(2):
            assert e[i, j] == pytest.approx(float(twopole.loss(f1[i, j], 4e6, 10e3)), abs=2e-6)
    assert e[0, 0] > e[0, 1] > e[1, 0] > e[1, 1] > 0     # a faster loop loses less


@pytest.mark.parametrize("args", [(0.0, 1e6, 1e4), (-1e5, 1e6, 1e4), (np.nan, 1e6, 1e4),
                                  (1e5, np.nan, 1e4), (1e5, 1e6, 0.0), (1e5, -1e6, 1e4)])
def test_loss_refuses_bad_poles(args):
    with pytest.raises(ValueError):
        twopole.loss(*args)


def synthetic(f1, f2, gain=-105.0, f=None):
    f = np.logspace(0, 9, 901) if f is None else f
    return f, gain * twopole.response(f, f1, f2)


def test_fit_recovers_the_poles():
    f, h = synthetic(137.9e3, 4.38e6)
    f1, f2 = twopole.fit(f, h)
    assert f1 == pytest.approx(137.9e3, rel=1e-9)
    assert f2 == pytest.approx(4.38e6, rel=1e-6)


def test_fit_refuses_a_swapped_phase():
    f, h = synthetic(137.9e3, 4.38e6)
    with pytest.raises(ValueError):
        twopole.fit(f, np.conj(h))        # a pole in the right half plane


@pytest.mark.parametrize("garble", ["nan", "reverse", "short", "late"])
def test_fit_refuses_a_garbled_table(garble):
    f, h = synthetic(137.9e3, 4.38e6)
    if garble == "nan":
        h[300] = np.nan
    elif garble == "reverse":
        f, h = f[::-1], h[::-1]
    elif garble == "short":
        f, h = f[:480], h[:480]           # ends at 63 kHz, below the fit's 100 kHz
    elif garble == "late":
        f, h = f[300:], h[300:]           # starts at 1 kHz, no DC to speak of
    with pytest.raises(ValueError):
        twopole.fit(f, h)


# ---- anicor.dies ------------------------------------------------------------------------
def test_unit_sigma_from_the_kit():
    # by hand: body 0.0206/sqrt(45.01) = 0.307 %, head 6.3 % of 299.5 ohm in 15022 ohm
    assert dies.SIGMA_MAIN == pytest.approx(0.00326, abs=2e-5)
    assert dies.SIGMA_TRIM == pytest.approx(0.00293, abs=2e-5)


def test_nominal_divider_is_the_trim_law():
    d = dies.dividers(1, dies.RHO_TT)
    for c in range(64):
        assert d.g_div(c)[0] == pytest.approx(float(trim.g_dc(c)), rel=1e-12)


def test_code_bits():
    assert list(dies.code_bits(5)) == [1, 0, 1, 0, 0, 0]
    assert list(dies.code_bits(32)) == [0, 0, 0, 0, 0, 1]


def test_a_bit_resistor_moves_only_the_codes_that_use_it():
    d = dies.dividers(1, dies.RHO_TT)
    g31, g32 = d.g_div(31)[0], d.g_div(32)[0]
    d.rbit[0, 0, 5] *= 1.01               # bit 5 of half P one percent high
    assert d.g_div(31)[0] == g31
    assert d.g_div(32)[0] < g32           # less conductance at the tap: less gain


def test_higher_gate_resistance_lowers_the_trimmed_gain():
    lo, hi = dies.dividers(1, 0.0), dies.dividers(1, 0.04)
    assert lo.g_div(0)[0] == hi.g_div(0)[0]
    assert hi.g_div(63)[0] < lo.g_div(63)[0]


TT = dies.Group("tt", 137.9e3, 4.38e6, 100.29, dies.RHO_TT)


def test_a_nominal_die_reads_the_transistors_at_code_32():
    consts = dies.group_constants([TT])
    d = dies.dividers(1, TT.rho)
    g = dies.die_gain(d, 32, consts, np.array([0]), np.ones(1), np.ones(1))
    assert g[0] == pytest.approx(100.29, rel=1e-12)
    g0 = dies.die_gain(d, 0, consts, np.array([0]), np.ones(1), np.ones(1))
    g63 = dies.die_gain(d, 63, consts, np.array([0]), np.ones(1), np.ones(1))
    assert g0[0] < 100.29 < g63[0]        # the code raises the gain


def test_single_pole_die_without_mismatch_trims_to_half_a_step():
    grp = dies.Group("tt1", 127e3, np.inf, 100.29, dies.RHO_TT)
    r = dies.run([grp], dies.Spread(divider=False), 1, seed=3)
    consts = dies.group_constants([grp])
    d = dies.dividers(1, grp.rho)
    g = np.array([dies.die_gain(d, c, consts, np.array([0]), np.ones(1), np.ones(1))[0]
                  for c in range(64)])
    best = int(np.argmin(np.abs(g - 100.0)))
    assert r.code[0] == best
    half_step = 50.0 * (g[best + 1] - g[best]) / g[best]
    assert abs(r.err_pct[0]) <= half_step
    assert r.err_pct[0] == pytest.approx(100.0 * (g[best] / 100.0 - 1.0), abs=1e-12)


def test_single_pole_die_follows_the_trim_law():
    # one pole, tau proportional to the noise gain: e(c) = e32 G(c)/G(32) (tanh(Th/2tau) = 1
    # to 1e-17 here), so the trim's law holds exactly and its solve returns the die's own
    # a and e32; a loss that fell with the code, or a factor 2 in it, fails here
    grp = dies.Group("tt1", 127e3, np.inf, 100.29, dies.RHO_TT)
    consts = dies.group_constants([grp])
    d = dies.dividers(1, grp.rho)
    one = np.ones(1)
    g = {c: dies.die_gain(d, c, consts, np.array([0]), one, one)[0] for c in (0, 32, 63)}
    e32 = attenuation.e_closed_form(127e3, 10e3)
    a = 100.29 / (float(trim.g_dc(32)) * (1 - e32))
    for c in (0, 32, 63):
        assert g[c] == pytest.approx(a * float(trim.g_dc(c)) * (1 - e32 * float(trim.g_dc(c) / trim.g_dc(32))),
                                     rel=1e-9)
    die = trim.solve_die(0, g[0], 63, g[63])
    assert die.a == pytest.approx(a, rel=1e-9) and die.e32 == pytest.approx(e32, rel=1e-7)


def test_more_loss_takes_a_higher_code():
    fast = dies.Group("fast", 180e3, 5e6, 100.29, dies.RHO_TT)
    slow = dies.Group("slow", 100e3, 2e6, 98.4, dies.RHO_TT)
    cf = dies.run([fast], dies.Spread(divider=False), 1, seed=1).code[0]
    cs = dies.run([slow], dies.Spread(divider=False), 1, seed=1).code[0]
    assert cs > cf


def test_run_is_seeded():
    sp = dies.Spread(0.0025, 0.03, 2e-4)
    a = dies.run([TT], sp, 200, seed=5)
    b = dies.run([TT], sp, 200, seed=5)
    c = dies.run([TT], sp, 200, seed=6)
    assert np.array_equal(a.err_pct, b.err_pct) and not np.array_equal(a.err_pct, c.err_pct)


def test_a_die_out_of_range_is_refused_not_clamped():
    low = dies.Group("low", 137.9e3, 4.38e6, 80.0, dies.RHO_TT)
    r = dies.run([low], dies.Spread(divider=False), 3, seed=1)
    assert list(r.code) == [-1, -1, -1] and np.all(np.isnan(r.err_pct)) and len(r.refused) == 3
    with pytest.raises(ValueError):
        records.stats(r.err_pct)          # every die refused: no distribution


@pytest.mark.parametrize("n", [0, -1, 10 ** 6])
def test_run_refuses_a_count(n):
    with pytest.raises(ValueError):
        dies.run([TT], dies.Spread(), n, seed=1)


@pytest.mark.parametrize("bad", [dict(f1=np.nan), dict(f2=0.0), dict(chopped_vv=-100.0),
                                 dict(rho=np.nan)])
def test_run_refuses_a_garbled_group(bad):
    g = dies.Group(**{**TT.__dict__, **bad})
    with pytest.raises(ValueError):
        dies.run([g], dies.Spread(), 10, seed=1)


# ---- anicor.records ---------------------------------------------------------------------
def test_lagrange_through_four_points():
    xs = [-40.0, 27.0, 65.0, 105.0]
    ys = [3 - 2 * x + 0.01 * x * x - 1e-4 * x ** 3 for x in xs]
    x = np.array([-40.0, -5.0, 0.0, 85.0, 105.0])
    assert np.allclose(records.lagrange(xs, ys, x), 3 - 2 * x + 0.01 * x * x - 1e-4 * x ** 3,
                       rtol=0, atol=1e-9)


@pytest.mark.parametrize("xs,ys,x", [([-40, 105, 27], [1, 2, 3], 0), ([-40, 27, 27], [1, 2, 3], 0),
                                     ([-40, 27, 105], [1, np.nan, 3], 0), ([-40, 27, 105], [1, 2, 3], 110),
                                     ([-40, 27, 105], [1, 2, 3], -41)])
def test_lagrange_refuses(xs, ys, x):
    with pytest.raises(ValueError):
        records.lagrange(xs, ys, x)


def test_stats_known_answer():
    s = records.stats([-0.4, 0.0, 0.1, 0.3, np.nan])
    assert s["n"] == 5 and s["refused"] == 1
    assert s["mean"] == pytest.approx(0.0) and s["min"] == -0.4 and s["max"] == 0.3
    assert s["within"] == pytest.approx(3 / 5)      # 0.3 is within; a refused die is not
    assert s["sigma"] == pytest.approx(np.std([-0.4, 0.0, 0.1, 0.3], ddof=1))
    with pytest.raises(ValueError):
        records.stats([np.nan, np.nan])


def test_spread_takes_the_divider_out():
    sp = records.spread(sigma_a=0.005, sigma_e32=0.0015, e32=0.05, sigma_read=2e-4, sigma_div=0.003)
    assert sp.sigma_alpha == pytest.approx(0.004)
    assert sp.sigma_s == pytest.approx(0.03)
    with pytest.raises(ValueError):
        records.spread(sigma_a=0.001, sigma_div=0.002)


def test_run_name():
    assert records.run_name("tt", -40, 1.62) == "tt_temp_-40.0_vdd_1.62"
    assert records.run_name("ss_cold", 27, 1.8) == "ss_cold_temp_27.0_vdd_1.8"
    assert records.run_name("ff_hot") == "ff_hot"


@pytest.mark.parametrize("text", [None, "held_vv = 105\n", "held_vv = nan\nchopped_vv = 1\n"
                                  "e_model_pct = 1\ne_tr_pct = 1\n",
                                  "Error: no such vector\nheld_vv = 1\nchopped_vv = 1\n"
                                  "e_model_pct = 1\ne_tr_pct = 1\n"])
def test_a_missing_or_garbled_log_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "command.log").write_text(text)
    with pytest.raises(records.RecordError):
        records.log_figures(tmp_path / "command.log", records.MODEL_FIGURES)


# ---- a whole document from synthetic runs -----------------------------------------------
POLES = {"tt": (137.9e3, 4.38e6), "ss": (100.1e3, 2.09e6), "ff": (184.7e3, 5.0e6)}


def fake_model_run(folder, f1, f2, held=105.1, table=True, e_print=None):
    folder.mkdir(parents=True)
    f, h = synthetic(f1, f2, gain=held)
    e = float(twopole.loss(f1, f2, 10e3))
    if table:
        np.savetxt(folder / "model_ac.txt", np.column_stack([f, h.real, h.imag]))
    e_pct = 100 * e if e_print is None else e_print
    chopped = held * (1 - e + 0.0005)
    (folder / "command.log").write_text(
        f"held_vv = {held}\nchopped_vv = {chopped}\ne_model_pct = {e_pct:.6f}\n"
        f"e_tr_pct = {100 * (1 - chopped / held):.6f}\ndev_pts = 0\n")


def fake_runs(root, **kw):
    for t in records.TEMPS:
        for v in records.VDDS:
            p = POLES["tt"]
            f1 = p[0] * (1 - 0.001 * (t - 27))
            fake_model_run(root / "model_temp/spec/model" / records.run_name("tt", t, v), f1, p[1],
                           105.1 - 0.001 * (t - 27) + 0.1 * (v - 1.8), **kw)
    for t in records.CHECK_TEMPS:
        fake_model_run(root / "model_checks/spec/model" / records.run_name("tt", t, 1.8),
                       POLES["tt"][0] * (1 - 0.001 * (t - 27)), POLES["tt"][1], 105.1 - 0.001 * (t - 27))
    fake_model_run(root / "model_corners/spec/model/ss_cold", *POLES["ss"], 104.9)
    fake_model_run(root / "model_corners/spec/model/ff_hot", *POLES["ff"], 104.9)
    fake_model_run(root / "model_groups/spec/model/ss_cold_temp_27.0_vdd_1.8", *POLES["ss"], 105.0)
    fake_model_run(root / "model_groups/spec/model/ff_hot_temp_27.0_vdd_1.8", *POLES["ff"], 105.0)
    for t in (-40, 105):
        for v in records.VDDS:
            p = root / "gain_ends/spec/gain" / records.run_name("tt", t, v)
            p.mkdir(parents=True)
            (p / "run.log").write_text("gain_vv = 100.1\nquad_vv = 0.2\nerr_pct = 0.1\n")
    (root / "ron").mkdir()
    for g in ("tt", "ss", "ff"):
        (root / "ron" / f"{g}.log").write_text("rlsb_kohm = 146.7\nron_ratio_pct = 0.93\n")


def test_document_from_synthetic_runs(tmp_path):
    fake_runs(tmp_path)
    text = records.document(tmp_path, tmp_path / "csv", n=300, seed=1)
    for head in ("## 1.", "## 2.", "## 3."):
        assert head in text
    rows = np.genfromtxt(tmp_path / "csv/e_vs_fchop.csv", delimiter=",", names=True)
    i = int(np.argmin(np.abs(rows["f_chop_hz"] - 10e3)))
    assert rows["e_tt_pct"][i] == pytest.approx(100 * float(twopole.loss(*POLES["tt"], 10e3)), abs=1e-3)
    assert rows["e_fit_tt_pct"][i] == pytest.approx(rows["e_tt_pct"][i], abs=1e-3)
    assert (tmp_path / "csv/trim_dies.csv").is_file() and (tmp_path / "csv/gain_vs_temp.csv").is_file()


def test_document_refuses_a_missing_table(tmp_path):
    fake_runs(tmp_path)
    (tmp_path / "model_corners/spec/model/ss_cold/model_ac.txt").unlink()
    with pytest.raises(records.RecordError):
        records.document(tmp_path, tmp_path / "csv", n=30, seed=1)


def test_document_refuses_a_table_from_another_run(tmp_path):
    fake_runs(tmp_path)
    p = tmp_path / "model_corners/spec/model/ff_hot/command.log"
    p.write_text(p.read_text().replace("e_model_pct", "e_model_pct = 9.9\n#"))
    with pytest.raises(records.RecordError):
        records.document(tmp_path, tmp_path / "csv", n=30, seed=1)


def test_document_refuses_a_missing_run(tmp_path):
    fake_runs(tmp_path)
    import shutil
    shutil.rmtree(tmp_path / "gain_ends/spec/gain/tt_temp_105.0_vdd_1.98")
    with pytest.raises(records.RecordError):
        records.document(tmp_path, tmp_path / "csv", n=30, seed=1)


def test_the_makefile_makes_the_runs_the_records_read():
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / "Makefile").read_text()
    for folder, args in records.RUNS.items():
        assert f"signoff sim {records.CONFIG} {args} -j $(JOBS) --out build/records/{folder}" in text


def test_spread_from_a_trim_run(tmp_path):
    vals = [(1.0, 0.05), (1.004, 0.052), (0.998, 0.049), (1.002, 0.051)]
    for i, (a, e) in enumerate(vals, 1):
        p = tmp_path / "spec/trim" / f"tt_sample_{i}"
        p.mkdir(parents=True)
        (p / "command.log").write_text(f"a = {a}\ne32 = {e}\ncode = 30\n")
    s = records.spread_from_trim_run(tmp_path)
    assert s["n"] == 4
    assert s["sigma_a"] == pytest.approx(np.std([v[0] for v in vals], ddof=1))
    assert s["sigma_e32"] == pytest.approx(np.std([v[1] for v in vals], ddof=1))
    assert s["corr"] > 0.9
    (tmp_path / "spec/trim/tt_sample_2/command.log").write_text("a = 1.0\n")   # no e32
    with pytest.raises(records.RecordError):
        records.spread_from_trim_run(tmp_path)


def test_spread_needs_samples(tmp_path):
    with pytest.raises(records.RecordError):
        records.spread_from_trim_run(tmp_path)
