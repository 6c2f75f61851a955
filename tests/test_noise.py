# ---------------------------------------------------------------------------
# test_noise.py  jitter budget arithmetic and sensitivity fits
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from qpll import characterise, loopcalc, noise

PLAN = loopcalc.PLAN
CASES = Path(__file__).parent / "cases"

# ---------------------------------------------------------------------------
# Spectra and integration
# ---------------------------------------------------------------------------


def test_integrate_band_of_power_laws():
    freqs = np.logspace(3, 9, 61)
    assert noise.integrate_band(freqs, np.full(freqs.size, 2.0), (1e4, 1e8)) == \
        pytest.approx(2.0 * (1e8 - 1e4), rel=1e-6)
    assert noise.integrate_band(freqs, 1.0 / freqs ** 2, (1e4, 1e8)) == \
        pytest.approx(1 / 1e4 - 1 / 1e8, rel=1e-4)


def test_integrate_band_garbled_fails():
    freqs = np.logspace(3, 9, 7)
    with pytest.raises(ValueError):
        noise.integrate_band(freqs, -np.ones(7))
    with pytest.raises(ValueError):
        noise.integrate_band(freqs, np.ones(6))
    with pytest.raises(ValueError, match="outside"):
        noise.integrate_band(freqs, np.ones(7), (1e2, 1e8))


def test_rms_jitter_of_white_timing_noise():
    freqs = np.logspace(3, 9, 61)
    # 1 ps rms spread evenly over 10 kHz to 100 MHz
    level = 1e-24 / (1e8 - 1e4)
    assert noise.rms_jitter(freqs, np.full(freqs.size, level)) == pytest.approx(1e-12, rel=1e-6)


def test_dbc_round_trip():
    assert noise.dbc_from_phase_psd(noise.phase_psd_from_dbc(-120.0)) == pytest.approx(-120.0)
    assert noise.phase_psd_from_dbc(-100.0) == pytest.approx(2e-10)


def test_split_flicker_known_answer():
    freqs = np.logspace(3, 9, 31)
    white, k = noise.split_flicker(freqs, 1e-22 + 1e-17 / freqs, white_hz=1e9)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert k == pytest.approx(1e-17, rel=1e-3)
    with pytest.raises(ValueError):
        noise.split_flicker(freqs, -np.ones(31))


# ---------------------------------------------------------------------------
# Loop transfer functions
# ---------------------------------------------------------------------------

def test_vco_noise_is_high_passed_and_feedback_low_passed():
    low, high = noise.vco_transfer(PLAN, [1e3, 1e9])
    assert low < 1e-4 and high == pytest.approx(1.0, abs=1e-2)
    low, high = noise.feedback_transfer(PLAN, [1e3, 1e9])
    assert low == pytest.approx(1.0, abs=1e-3) and high < 1e-4


def test_pump_transfer_at_low_offsets():
    # a current i at the detector stands for i/(Icp f_ref) of edge time
    gain = noise.pump_transfer(PLAN, [1e3])[0]
    assert gain == pytest.approx((1 / (PLAN.icp * PLAN.f_ref)) ** 2, rel=1e-3)
    doubled = noise.pump_transfer(loopcalc.LoopParams(2 * PLAN.icp, PLAN.r, PLAN.c1, PLAN.c2,
                                                      PLAN.kvco), [1e3])[0]
    assert doubled == pytest.approx(gain / 4, rel=1e-3)


def test_gated_white_current_scales_with_duty():
    freqs = np.logspace(3, 10, 71)
    white = np.full(freqs.size, 1e-22)
    psd = noise.gated_current_psd(freqs, white, np.zeros(freqs.size), 130e-12, 250e6,
                                  np.array([1e5]))
    assert psd[0] == pytest.approx(1e-22 * 130e-12 * 250e6, rel=0.02)


# ---------------------------------------------------------------------------
# Kicks
# ---------------------------------------------------------------------------

def kicked_edges(period, delays, starts, drift=0.0, count=120):
    n = np.arange(count)
    edges = 1e-9 + n * period + drift * n ** 2
    for start, delay in zip(starts, delays):
        edges[edges > start] += delay
    return edges


def test_kick_delays_recovers_size_sign_and_phase():
    period = 125e-12
    starts = noise.kick_times(1.51e-9, period, kicks=8)
    truth = 0.3e-12 * np.cos(2 * np.pi * np.arange(8) / 8)
    edges = kicked_edges(period, truth, starts, drift=2e-17)
    delays, phases, measured, residual = noise.kick_delays(edges, starts)
    assert delays == pytest.approx(truth, abs=1e-16)
    assert measured == pytest.approx(period, rel=1e-3)
    assert residual < 1e-16
    # kicks step through the cycle by 1/8, each after a rising edge
    assert np.diff(phases) == pytest.approx(np.full(7, 1 / 8), abs=0.01)


def test_kick_delays_bad_spacing_fails():
    period = 125e-12
    edges = kicked_edges(period, [], [])
    with pytest.raises(ValueError, match="one cycle"):
        noise.kick_delays(edges, [2e-9, 2e-9 + 0.5 * period])
    with pytest.raises(ValueError, match="before and after"):
        noise.kick_delays(edges, [1e-9, 2e-9])


def kicked_pair(period, delays, kicks, settle=1.0, count=200):
    """Free and kicked edges of one drifting start-up; each kick's delay
    builds up over a few cycles, as the tank's amplitude recovers."""
    n = np.arange(count)
    free = 1e-9 + n * period + 3e-17 * n ** 2
    kicked = free.copy()
    for kick, delay in zip(kicks, delays):
        later = free > kick
        cycles = np.cumsum(later) - 1.0
        kicked[later] += delay * (1 - 0.5 * np.exp(-cycles[later] / settle))
    return kicked, free


def test_kick_steps_recovers_size_sign_and_phase():
    period = 125.5e-12
    kicks = noise.kick_times(2.5e-9, period, kicks=12, spacing=8) + 40e-12
    truth = 20e-15 + 300e-15 * np.cos(2 * np.pi * np.arange(12) / 12)
    kicked, free = kicked_pair(period, truth, kicks)
    delays, phases, measured, spread = noise.kick_steps(kicked, free, kicks)
    assert delays == pytest.approx(truth, abs=3e-15)
    assert measured == pytest.approx(period, rel=1e-3)
    assert spread < 3e-15
    assert np.diff(phases) % 1 == pytest.approx(np.full(11, 1 / 12), abs=0.01)
    # the same kicks the other way round
    kicked, free = kicked_pair(period, -truth, kicks)
    assert noise.kick_steps(kicked, free, kicks)[0] == pytest.approx(-truth, abs=3e-15)


def test_kick_steps_leaves_out_an_edge_crossing_during_a_kick():
    period = 125e-12
    kicks = noise.kick_times(2.5e-9, period, kicks=6, spacing=8) + 40e-12
    truth = np.array([300e-15, -200e-15, 100e-15, 250e-15, -300e-15, 50e-15])
    kicked, free = kicked_pair(period, truth, kicks)
    # the third kick lands 2 ps after a crossing that it has already moved by half
    edge = np.searchsorted(free, kicks[2]) - 1
    kicks[2] = free[edge] + 2e-12
    kicked, free = kicked_pair(period, truth, kicks)
    kicked[edge] += truth[2] / 2
    delays = noise.kick_steps(kicked, free, kicks)[0]
    assert delays == pytest.approx(truth, abs=3e-15)


def test_kick_steps_bad_runs_fail():
    period = 125e-12
    kicks = noise.kick_times(2.5e-9, period, kicks=6, spacing=8) + 40e-12
    kicked, free = kicked_pair(period, np.full(6, 100e-15), kicks)
    with pytest.raises(ValueError, match="edges"):
        noise.kick_steps(kicked[:-5], free, kicks)
    with pytest.raises(ValueError, match="pair"):
        noise.kick_steps(kicked + 40e-12, free, kicks)
    with pytest.raises(ValueError, match="closer"):
        noise.kick_steps(kicked, free, [kicks[0], kicks[0] + 2 * period])
    with pytest.raises(ValueError, match="before and after"):
        noise.kick_steps(kicked, free, [free[1] + 10e-12, kicks[1]])


class WaveCorner:
    """Writes a differential tank sine at a known frequency for every run."""
    vdd = 1.2
    name = "tt"
    wave = characterise.Corner.wave
    run_name = characterise.Corner.run_name

    def __init__(self, folder, frequency):
        self.folder = folder
        self.frequency = frequency
        self.cpu = {}

    def simulate(self, stem, title, body, control, part):
        stop = float(next(line for line in control if line.startswith("tran")).split()[2])
        time = np.arange(0, stop + 1e-12, 0.625e-12)
        swing = 0.9 * np.sin(2 * np.pi * self.frequency * time)
        table = np.column_stack([time, 1.2 + swing / 2, 1.2 - swing / 2])
        np.savetxt(self.folder / f"{stem}.txt", table, header="time v(tankp) v(tankn)",
                   comments="")
        return {"done": np.array([1.0])}


def test_vco_period_known_answer(tmp_path):
    # placed with 8.0 GHz, the run reads its own 7.95 GHz
    period = noise.vco_period(WaveCorner(tmp_path, 7.95e9), 2, 10, 0.65, 8e9)
    assert period.value == pytest.approx(1 / 7.95e9, rel=1e-5)
    assert period.run == "vco_period.sp at tt"


def test_vco_period_too_short_fails(tmp_path):
    with pytest.raises(characterise.BenchError, match="tank edges"):
        noise.vco_period(WaveCorner(tmp_path, 2e9), 2, 10, 0.65, 8e9)


def test_periodic_interp_wraps():
    value = noise.periodic_interp([0.1, 0.6], [1.0, 3.0], [0.85, 0.35, 1.1])
    assert value == pytest.approx([2.0, 2.0, 1.0])


def test_oscillator_psd_known_answer():
    freqs = np.array([1e6])
    sensitivity = np.array([1e2, -1e2])
    white = np.array([4e-22, 0.0])
    psd = noise.oscillator_timing_psd(freqs, sensitivity, white, np.zeros(2))
    assert psd[0] == pytest.approx(1e4 * 2e-22 / (2 * math.pi * 1e6) ** 2)
    # flicker of opposite sensitivities cancels, of equal ones does not
    cancel = noise.oscillator_timing_psd(freqs, sensitivity, np.zeros(2), np.ones(2))
    assert cancel[0] == pytest.approx(0.0)
    equal = noise.oscillator_timing_psd(freqs, np.abs(sensitivity), np.zeros(2), np.ones(2))
    assert equal[0] == pytest.approx(1e4 / 1e6 / (2 * math.pi * 1e6) ** 2)


def test_oscillator_psd_garbled_fails():
    with pytest.raises(ValueError):
        noise.oscillator_timing_psd([1e6], [1.0, 2.0], [1.0], [0.0, 0.0])
    with pytest.raises(ValueError):
        noise.oscillator_timing_psd([1e6], [1.0, 2.0], [1.0, -1.0], [0.0, 0.0])


class RecordingCorner:
    """Keeps each deck body and stops at the first simulation."""
    vdd = 1.2
    name = "tt"

    def __init__(self):
        self.bodies = []

    def simulate(self, stem, title, body, control, part):
        self.bodies.append(body)
        raise characterise.BenchError(f"{stem}: stopped")


def oscillator_instances(body):
    """The oscillator's cell and the devices on its bias net."""
    cell = [line.split()[-1] for line in body if line.startswith("xvco")]
    return cell, [line.split()[0] for line in body if " ibias_vco " in f" {line} "]


@pytest.mark.parametrize("options, cell, bias", [
    ({}, "qpll_vco", ["xbias", "xvco"]),
    ({"cell": "qpll_vco_plain"}, "qpll_vco_plain", ["xbias", "xvco"]),
    ({"cell": "qpll_vco_plain", "vco_load": True}, "qpll_vco_plain", ["xbias", "xlvco", "xvco"]),
])
def test_oscillator_decks_hold_the_named_cell(options, cell, bias):
    corner = RecordingCorner()
    kicks = noise.VcoKicks(np.array([0.0, 0.5]), np.array([1e2, -1e2]), 125e-12, 0.0,
                           np.array([0.0, 0.5]), np.array([1.5, 0.9]), np.array([0.9, 1.5]))
    with pytest.raises(characterise.BenchError, match="vco_kicks: stopped"):
        noise.vco_kicks(corner, 2, 10, 0.65, 8e9, **options)
    with pytest.raises(characterise.BenchError, match="vco_noise: stopped"):
        noise.vco_noise(corner, 2, 10, 0.65, kicks, 8e9, **options)
    assert [oscillator_instances(body) for body in corner.bodies] == [([cell], bias)] * 2


# ---------------------------------------------------------------------------
# Switching stages
# ---------------------------------------------------------------------------

def test_stage_sigma_known_answer():
    # 1e-22 A^2/Hz over a 20 ps transition into 10 fF at 60 V/ns
    sigma = noise.stage_sigma(1e-22, 10e-15, 6e10, 1.2)
    assert sigma == pytest.approx(math.sqrt(0.5e-22 * 20e-12) / 600e-6)
    assert noise.stage_sigma(1e-22, 10e-15, 12e10, 1.2) < sigma / 2
    # a node whose RC is far shorter than its edge forgets all but tau/2
    fast = noise.stage_sigma(1e-22, 10e-15, 6e10, 1.2, conductance=10e-15 / 1e-12)
    assert fast == pytest.approx(math.sqrt(0.5e-22 * 0.5e-12) / 600e-6, rel=1e-6)
    with pytest.raises(ValueError):
        noise.stage_sigma(1e-22, 10e-15, -6e10, 1.2)


def test_edge_jitter_psd_integrates_to_its_share():
    psd = noise.edge_jitter_psd(100e-15, 4e9)
    assert math.sqrt(psd * 4e9 / 2) == pytest.approx(100e-15)


def test_rising_edge_slew_of_a_ramp():
    time = np.linspace(0, 1e-9, 10001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 4e9 * time)
    edge = noise.rising_edge(time, value)
    assert edge.level == pytest.approx(0.6, abs=1e-3)
    assert edge.swing == pytest.approx(1.2, rel=1e-3)
    assert edge.slew == pytest.approx(0.6 * 2 * np.pi * 4e9, rel=1e-3)
    with pytest.raises(ValueError):
        noise.rising_edge(time, np.ones(time.size))


def test_stages_follow_the_buffer_chain():
    stages = noise.stages_from(CASES / "obuf_chain.sp")
    assert stages.output == ("xquad.xbuf_q.s1", "out_q")
    assert stages.divider[:2] == ("xquad.xbuf_i.fa", "fbclk")
    assert "xquad.xbuf_q.g1" in stages.held and "xquad.xbuf_i.fg" in stages.held
    # neither the trim switch nor the PMOS gate bias is on the path
    assert not any(node.endswith((".t0", ".h1", ".pb")) for node in stages.every())
    assert set(stages.counted()).isdisjoint(stages.held)
    assert "up" not in stages.transient()


def test_stages_inside_the_extracted_block():
    stages = noise.stages_from(CASES / "obuf_chain_flat.sp")
    assert stages.output == ("xquad.xbuf_q_s1", "out_q")
    assert stages.divider[:2] == ("xquad.xbuf_i_fa", "fbclk")
    assert "xquad.xbuf_q_g1" in stages.held
    # the other chains are held, never counted
    assert {"out_i", "xquad.xbuf_ib_s1", "xquad.fbd_qb"} <= set(stages.held)
    assert set(stages.counted()).isdisjoint(stages.held)


def test_stages_of_a_missing_or_broken_chain_fail(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit"):
        noise.stages_from(CASES / "vco_tuning.log")
    broken = tmp_path / "broken.sp"
    broken.write_text((CASES / "obuf_chain.sp").read_text().replace("xc1  g1  in", "xc1  g1  nx"))
    with pytest.raises(ValueError, match="g1"):
        noise.stages_from(broken)
    # a drain driven by two NMOS gates is no single stage
    doubled = tmp_path / "doubled.sp"
    doubled.write_text((CASES / "obuf_chain.sp").read_text().replace(
        "xm2n out s1  vss", "xm2x out fa  vss vss sg13_lv_nmos w=1u l=0.13u\nxm2n out s1  vss"))
    with pytest.raises(ValueError, match="NMOS gates"):
        noise.stages_from(doubled)


def test_stage_sigmas_group_the_nodes():
    stages = noise.stages_from(CASES / "obuf_chain.sp")
    nodes = stages.counted()
    edges = {node: noise.Edge(0.6, 1.2, 6e10) for node in nodes}
    current = {node: 0.0 for node in nodes}
    current["out_q"] = 1e-22
    current["xquad.q"] = 4e-22
    noise_ = noise.StageNoise(current, {node: 10e-15 for node in nodes},
                              {node: 0.0 for node in nodes})
    output, feedback, detector = noise.stage_sigmas(noise_, edges, stages)
    one = noise.stage_sigma(1e-22, 10e-15, 6e10, 1.2)
    # a pair side counts at half its own jitter
    assert output == pytest.approx(math.sqrt(one ** 2 + (2 * one) ** 2 / 4))
    assert feedback == 0.0 and detector == 0.0


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

def test_budget_by_source(tmp_path):
    freqs = noise.GRID_HZ
    pump = noise.PumpNoise(np.logspace(3, 10, 36), np.full(36, 1e-22))
    vco_free = 1e-30 / freqs ** 2
    budget = noise.budget(PLAN, vco_free, pump, 130e-12, 27.0, (100e-15, 0.0, 0.0), freqs)
    assert set(budget.spectra) == set(noise.SOURCES)
    # the output stage's white jitter shows over the whole band at 4 GHz edges
    assert budget.jitter("divider") == pytest.approx(
        math.sqrt(noise.edge_jitter_psd(100e-15, 4e9) * (1e8 - 1e4)), rel=1e-3)
    total = budget.total()
    assert total == pytest.approx(math.sqrt(sum(budget.jitter(s) ** 2 for s in noise.SOURCES)))
    assert budget.reference_jitter() > 0
    path = tmp_path / "spectra.txt"
    noise.write_spectra(budget, path)
    table = np.loadtxt(path)
    assert table.shape == (freqs.size, 2 + len(noise.SOURCES))


# ---------------------------------------------------------------------------
# Spectrum files
# ---------------------------------------------------------------------------

def test_read_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "pump.txt"
    path.write_text(" frequency       onoise_spectrum\n 1e3 2e-11\n 1e4 1e-11\n 1e5 1e-11\n")
    freqs, psd = noise.read_spectrum(path)
    assert freqs.tolist() == [1e3, 1e4, 1e5]
    assert psd == pytest.approx([4e-22, 1e-22, 1e-22])


@pytest.mark.parametrize("text", [None, "", " frequency onoise_spectrum\n1e3 1e-11\n",
                                  " frequency onoise_spectrum\n1e3 1\n1e4 x\n1e5 1\n",
                                  " time v(a)\n1 1\n2 1\n3 1\n",
                                  " frequency onoise_spectrum\n1e4 1\n1e3 1\n1e5 1\n"])
def test_read_spectrum_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_spectrum(path)
