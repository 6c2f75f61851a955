# ---------------------------------------------------------------------------
# noise.py  phase-noise and jitter budget estimate
# ---------------------------------------------------------------------------
"""Random jitter estimate of the loop, by source.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate: impulse sensitivities from
charge kicks in a transient, device noise from .noise at frozen bias points,
and each source carried to the 4 GHz outputs through its own loop transfer
function. The model bench runs these decks at its corner.
"""

import dataclasses
import math
from pathlib import Path

import numpy as np

from qpll import characterise, loopcalc, measure

# ---------------------------------------------------------------------------
# Budget constants
# ---------------------------------------------------------------------------

BAND_HZ = (10e3, 100e6)
OUTPUT_HZ = 4e9
REFERENCE_FLOOR_DBC = -150.0      # assumed white floor of the 250 MHz reference
GRID_HZ = np.logspace(3, 9, 601)  # spectra and plot, 1 kHz to 1 GHz
BOLTZMANN = 1.380649e-23

# VCO impulse sensitivity: 200 steps a cycle at 8 GHz, and kicks spaced a
# little over KICK_SPACING cycles so that they walk once through the cycle.
STEP_S = 0.625e-12
SETTLE_S = 2.5e-9
KICK_SPACING = 4
KICKS = 20
KICK_A = 1.5e-3
KICK_FLAT_S = 4e-12
KICK_EDGE_S = 1e-12
KICK_READ = 3                     # edges read ahead of each kick, against a free run
PERIOD_CYCLES = 8                 # cycles after the settling that give the free period
BIAS_POINTS = 8
NOISE_SWEEP = "dec 5 1k 20g"
FLICKER_TOP_HZ = 100e3            # flicker coefficient from the sweep below this


# ---------------------------------------------------------------------------
# Spectra and integration
# ---------------------------------------------------------------------------

def phase_psd_from_dbc(l_dbc):
    """Single-sided phase PSD (rad^2/Hz) of a single-sideband level L."""
    return 2.0 * 10.0 ** (np.asarray(l_dbc, dtype=float) / 10.0)


def dbc_from_phase_psd(s_phi):
    return 10.0 * np.log10(np.asarray(s_phi, dtype=float) / 2.0)


def integrate_band(freqs, psd, band=BAND_HZ):
    """Integral of a PSD over band, piecewise power law between samples."""
    freqs = measure._increasing("freqs", freqs, minimum=2)
    psd = measure._samples("psd", psd, minimum=2)
    if freqs.size != psd.size:
        raise ValueError(f"freqs has {freqs.size} points but psd has {psd.size}")
    if np.any(psd < 0):
        raise ValueError("a PSD cannot be negative")
    low, high = band
    if not freqs[0] <= low < high <= freqs[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz is outside the spectrum")

    # a log-log line is exact for power laws, so sample it densely in ln f
    x = np.linspace(math.log(low), math.log(high), 4001)
    floor = np.maximum(psd, 1e-300)
    y = np.exp(np.interp(x, np.log(freqs), np.log(floor)))
    return float(np.trapezoid(y * np.exp(x), x))


def rms_jitter(freqs, s_tau, band=BAND_HZ):
    """rms jitter (s) of a single-sided timing PSD (s^2/Hz) over band."""
    return math.sqrt(integrate_band(freqs, s_tau, band))


def timing_psd(s_phi, carrier_hz):
    """Timing PSD (s^2/Hz) of a phase PSD taken at carrier_hz."""
    return np.asarray(s_phi, dtype=float) / (2 * math.pi * carrier_hz) ** 2


def log_interp(freqs, sample_freqs, values):
    """Log-log interpolation, held flat beyond the samples."""
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(freqs), np.log(sample_freqs), np.log(values)))


# ---------------------------------------------------------------------------
# Loop transfer functions
# ---------------------------------------------------------------------------
# Each returns |T|^2 from its source to the output edge time, in seconds.
# H is loopcalc's closed loop N*G/(1+G) from the reference phase to the VCO.

def _loop(p, freqs):
    response = loopcalc.loop_response(p, freqs)
    return response.open_loop, response.closed_loop


def vco_transfer(p, freqs):
    """Free-running VCO noise to the output, the loop's high-pass."""
    g, _ = _loop(p, freqs)
    return np.abs(1.0 / (1.0 + g)) ** 2


def feedback_transfer(p, freqs):
    """Edge time at the detector (reference, fb path) to the output."""
    _, h = _loop(p, freqs)
    return np.abs(h / p.n) ** 2


def pump_transfer(p, freqs):
    """Pump output current (A) to the output edge time."""
    _, h = _loop(p, freqs)
    return np.abs(h / (p.icp * p.n * p.f_ref)) ** 2


def filter_voltage_transfer(p, s):
    """vctrl over a voltage in series with R, pump open."""
    return p.c1 / (p.c1 + p.c2 + s * p.r * p.c1 * p.c2)


def resistor_transfer(p, freqs):
    """Voltage in series with the filter resistor to the output edge time."""
    freqs = np.asarray(freqs, dtype=float)
    s = 2j * math.pi * freqs
    g, _ = _loop(p, freqs)
    vco_time = p.kvco / (s * p.n * p.f_ref)
    return np.abs(filter_voltage_transfer(p, s) * vco_time / (1.0 + g)) ** 2


def reference_spectrum(p, freqs, floor_dbc=REFERENCE_FLOOR_DBC):
    """Output timing PSD of a white reference floor."""
    s_tau = timing_psd(phase_psd_from_dbc(floor_dbc), p.f_ref)
    return s_tau * feedback_transfer(p, freqs)


def resistor_spectrum(p, freqs, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * p.r * resistor_transfer(p, freqs)


def gated_current_psd(noise_freqs, s_total, s_flicker, on_seconds, f_ref, freqs):
    """Low-frequency PSD of a pump current that flows on_seconds a cycle.

    The flicker part is correlated from cycle to cycle, so it passes at the
    square of the duty. The rest is taken as uncorrelated between cycles:
    each cycle's charge is the noise integrated over the on-time, which
    gives duty times the PSD for white noise and less where the noise is
    band-limited below 1/on_seconds.
    """
    noise_freqs = measure._increasing("noise_freqs", noise_freqs, minimum=2)
    s_total = measure._samples("s_total", s_total, minimum=2)
    s_flicker = measure._samples("s_flicker", s_flicker, minimum=2)
    if not noise_freqs.size == s_total.size == s_flicker.size:
        raise ValueError("noise spectra of unequal length")
    if on_seconds <= 0 or f_ref <= 0:
        raise ValueError("on-time and reference frequency must be positive")
    duty = on_seconds * f_ref
    dense = np.geomspace(noise_freqs[0], noise_freqs[-1], 20001)
    rest = np.maximum(log_interp(dense, noise_freqs, s_total)
                      - log_interp(dense, noise_freqs, s_flicker), 0.0)
    window = (np.sin(math.pi * dense * on_seconds) / (math.pi * dense)) ** 2
    charge = float(np.trapezoid(rest * window, dense))

    # the window is t^2 below the sweep and averages 1/(2 pi^2 f^2) above it
    charge += rest[0] * on_seconds ** 2 * dense[0]
    charge += rest[-1] / (2 * math.pi ** 2 * dense[-1])
    flicker = log_interp(freqs, noise_freqs, s_flicker)
    return duty ** 2 * flicker + 2 * f_ref * charge


def split_flicker(freqs, psd, corner_hz=FLICKER_TOP_HZ, white_hz=None):
    """White level and flicker coefficient K (PSD = white + K/f) of a spectrum.

    The white level is read at white_hz (default the top of the sweep) and K
    is the median of (PSD - white)*f below corner_hz, never negative.
    """
    freqs = measure._increasing("freqs", freqs, minimum=3)
    psd = measure._samples("psd", psd, minimum=3)
    if freqs.size != psd.size:
        raise ValueError("freqs and psd differ in length")
    if np.any(psd < 0):
        raise ValueError("a PSD cannot be negative")
    white_hz = freqs[-1] if white_hz is None else white_hz
    if not freqs[0] <= white_hz <= freqs[-1]:
        raise ValueError(f"{white_hz:g} Hz is outside the sweep")
    white = float(log_interp(np.array([white_hz]), freqs, psd)[0])
    low = freqs < corner_hz
    if np.count_nonzero(low) < 2:
        raise ValueError(f"fewer than two points below {corner_hz:g} Hz")
    k = float(np.median((psd[low] - white) * freqs[low]))
    return white, max(k, 0.0)


# ---------------------------------------------------------------------------
# Kick analysis
# ---------------------------------------------------------------------------

def kick_charge(amplitude=KICK_A, flat=KICK_FLAT_S, edge=KICK_EDGE_S):
    return amplitude * (flat + edge)


def kick_times(start, period, kicks=KICKS, spacing=KICK_SPACING):
    """Kick starts that step through the cycle by 1/kicks a kick."""
    return start + period * (spacing + 1.0 / kicks) * np.arange(kicks)


def kick_delays(edges, kicks, order=3):
    """Edge delay caused by each kick, and the phase of each kick.

    The edges are fitted as a polynomial in the cycle count (the free
    frequency and its slow drift) plus one step after each kick. Returns
    (delays s, phases in [0, 1) after the rising edge, period s, rms
    residual s). Every kick needs two edges before the next one.
    """
    edges = measure._increasing("edges", edges, minimum=8)
    kicks = measure._increasing("kicks", kicks, minimum=2)
    if kicks[0] <= edges[1] or kicks[-1] >= edges[-3]:
        raise ValueError("every kick needs edges before and after it")
    count = np.arange(edges.size, dtype=float)
    after = np.searchsorted(edges, kicks)
    if np.any(np.diff(after) < 2):
        raise ValueError("two kicks fall within one cycle")
    scale = count / count[-1]
    columns = [scale ** power for power in range(order + 1)]
    columns += [(count >= index).astype(float) for index in after]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, edges, rcond=None)
    residual = edges - matrix @ solution
    delays = solution[order + 1:]
    period = float(np.median(np.diff(edges)))
    phases = (kicks - edges[after - 1]) / (edges[after] - edges[after - 1])
    return delays, phases, period, float(np.sqrt(np.mean(residual ** 2)))


def kick_steps(kicked, free, kicks, read=KICK_READ):
    """Settled edge delay of each kick, against a run without kicks.

    kicked and free hold the rising edges of the same start-up with and
    without the kicks, so their difference holds the kicks alone and no
    drift has to be fitted. A kick's delay is the change of that difference
    from the read edges ahead of it to the read edges ahead of the next kick
    (or the end), by when the tank's amplitude has recovered and the
    frequency shift that comes with it has died away. Returns (delays s,
    phases in [0, 1) after the rising edge, period s, rms spread of the
    difference over the read edges s). An edge within a quarter period
    ahead of a kick can be crossing while the kick flows, so it is not read.
    """
    kicked = measure._increasing("kicked edges", kicked, minimum=8)
    free = measure._increasing("free edges", free, minimum=8)
    kicks = measure._increasing("kicks", kicks, minimum=2)
    if read < 1 or read != int(read):
        raise ValueError(f"read must be a count of edges, got {read!r}")
    count = min(kicked.size, free.size)
    if abs(kicked.size - free.size) > 1:
        raise ValueError(f"the runs have {kicked.size} and {free.size} edges")
    kicked, free = kicked[:count], free[:count]
    period = float(np.median(np.diff(free)))
    difference = kicked - free
    if np.max(np.abs(difference)) > period / 4:
        raise ValueError("the kicked run's edges do not pair with the free run's")
    if kicks[0] <= kicked[read] or kicks[-1] >= kicked[-read]:
        raise ValueError(f"every kick needs {read} edges before and after it")
    after = np.searchsorted(kicked, kicks)
    ends = np.append(np.searchsorted(kicked, kicks - period / 4), count)
    if ends[0] < read or np.any(ends[1:] - read < after + 1):
        raise ValueError(f"kicks closer than {read + 2} cycles")
    windows = [difference[end - read:end] for end in ends]
    levels = np.array([window.mean() for window in windows])
    spread = np.concatenate([window - level for window, level in zip(windows, levels)])
    phases = (kicks - kicked[after - 1]) / (kicked[after] - kicked[after - 1])
    return np.diff(levels), phases, period, float(np.sqrt(np.mean(spread ** 2)))


def periodic_interp(phases, values, points):
    """Linear interpolation over one cycle that wraps from 1 back to 0."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    x = np.concatenate([phases[order] - 1, phases[order], phases[order] + 1])
    y = np.tile(values[order], 3)
    return np.interp(np.asarray(points, dtype=float) % 1.0, x, y)


def oscillator_timing_psd(freqs, sensitivity, white, flicker):
    """Free-running timing PSD (s^2/Hz) from the impulse sensitivity.

    sensitivity holds the edge delay per unit kick charge (s/C) at each
    bias point, white the single-sided noise current PSD there (A^2/Hz) and
    flicker its 1/f coefficient (A^2). White noise enters through the mean
    square of the sensitivity, flicker through the mean of its product with
    the flicker amplitude, and both integrate to a random walk of time.
    """
    sensitivity = measure._samples("sensitivity", sensitivity, minimum=2)
    white = measure._samples("white", white, minimum=2)
    flicker = measure._samples("flicker", flicker, minimum=2)
    if not sensitivity.size == white.size == flicker.size:
        raise ValueError("one sensitivity, white level and flicker level a bias point")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise levels cannot be negative")
    freqs = np.asarray(freqs, dtype=float)
    white_part = float(np.mean(sensitivity ** 2 * white))
    flicker_part = float(np.mean(sensitivity * np.sqrt(flicker))) ** 2
    return (white_part + flicker_part / freqs) / (2 * math.pi * freqs) ** 2


def edge_jitter_psd(sigma_s, rate_hz):
    """Single-sided PSD of white edge-time noise of sigma_s at rate_hz."""
    if sigma_s < 0 or rate_hz <= 0:
        raise ValueError("sigma must not be negative and the rate must be positive")
    return 2 * sigma_s ** 2 / rate_hz


def stage_sigma(current_psd, capacitance, slew, swing, conductance=0.0):
    """Edge-time rms of one switching node.

    Noise current charges the node only while it switches, for a time of
    swing over slew, and less where the node's own RC forgets it sooner.
    The crossing moves by that voltage over the slew.
    """
    for name, value in (("capacitance", capacitance), ("slew", slew), ("swing", swing)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value!r}")
    if current_psd < 0 or conductance < 0:
        raise ValueError("a PSD or a conductance cannot be negative")
    window = swing / slew
    if conductance > 0:
        tau = capacitance / conductance
        window = tau / 2 * -math.expm1(-2 * window / tau)
    return math.sqrt(current_psd / 2 * window) / (capacitance * slew)


# ---------------------------------------------------------------------------
# Noise decks
# ---------------------------------------------------------------------------

def noise_control(sense, source, stem):
    """One .noise run, its spectrum written to stem.txt."""
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v({sense}) {source} {NOISE_SWEEP}",
        "setplot previous",
        f"wrdata {stem}.txt onoise_spectrum",
        f"echo @ {stem} 1",
    ]


def read_spectrum(path):
    """Frequencies and single-sided PSD of a spectrum written by noise_control."""
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise ValueError(f"{path}: missing or without its header")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled data ({error})") from None
    if table.shape[0] < 3 or table.shape[1] != 2:
        raise ValueError(f"{path}: {table.shape} values, not two columns of three or more rows")
    freqs = measure._increasing(f"{path}: frequency", table[:, 0])
    density = measure._samples(f"{path}: onoise_spectrum", table[:, 1])
    if np.any(density < 0):
        raise ValueError(f"{path}: negative noise density")
    return freqs, np.square(density)


def noise_results(corner, results, names, source):
    """(frequencies, squared spectra) of the noise runs named."""
    characterise.need(results, names, source)
    freqs, spectra = None, []
    for name in names:
        try:
            these, spectrum = read_spectrum(corner.folder / f"{name}.txt")
        except ValueError as error:
            raise characterise.BenchError(f"{source}: {error}") from None
        if freqs is not None and not np.array_equal(freqs, these):
            raise characterise.BenchError(f"{source}: {name} has other frequencies")
        freqs = these
        spectra.append(spectrum)
    return freqs, spectra


# ---------------------------------------------------------------------------
# Oscillator
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class VcoKicks:
    phases: np.ndarray        # kick phase after the rising tank crossing
    sensitivity: np.ndarray   # edge delay per kick charge, s/C
    period: float             # s
    residual: float           # rms misfit of the edge fit, or spread of the read edges, s
    bias_phases: np.ndarray   # phases of the bias points
    bias_p: np.ndarray        # tankp at the bias points, V
    bias_n: np.ndarray        # tankn at the bias points, V


def code_alters(band, fine, vdd):
    return [f"alter v_{net} dc = {bit * vdd:.4f}"
            for net, bit in characterise.code_bits(band, fine).items()]


def vco_period(corner, band, fine, vctrl, frequency, cell="qpll_vco", vco_load=False):
    """Free period of the oscillator at a code and vctrl, from the cycles
    that follow the kicks' settling time.

    The kicks step through the cycle only if they are placed with the
    period that the kick run itself will have. A frequency taken from
    another bench or fixture can be 0.5% off, which at four cycles a kick
    leaves a third of the cycle without a kick.
    """
    vdd = corner.vdd
    stop = float(f"{SETTLE_S + (PERIOD_CYCLES + 2) / frequency:.4e}")
    body = characterise.oscillator_lines(vdd, cell=cell, vco_load=vco_load) + [
        "istart  tankp tankn pulse(0 1m 20p 10p 10p 30p 1)",
        ".option klu",
    ]
    control = ["set wr_singlescale", "set wr_vecnames", "save v(tankp) v(tankn)",
               *code_alters(band, fine, vdd), f"alter vvc dc = {vctrl:.5f}",
               f"tran {STEP_S:.4e} {stop:.4e} 0 {STEP_S:.4e}",
               "wrdata vco_period.txt v(tankp) v(tankn)", "echo @ done 1"]
    stem = "vco_period"
    results = corner.simulate(stem, "qpll oscillator free period", body, control, stem)
    characterise.need(results, ("done",), stem)
    wave = corner.wave("vco_period.txt", stop)
    try:
        edges = measure.crossings(wave["time"], wave["v(tankp)"] - wave["v(tankn)"], 0.0,
                                  "rise")
        edges = edges[edges > SETTLE_S]
        if edges.size < PERIOD_CYCLES:
            raise ValueError(f"only {edges.size} tank edges after {SETTLE_S:.3g} s")
    except ValueError as error:
        raise characterise.BenchError(f"{stem}: {error}") from None
    return characterise.Figure((edges[-1] - edges[0]) / (edges.size - 1),
                               corner.run_name(stem))


def vco_kicks(corner, band, fine, vctrl, frequency, kicks=KICKS, cell="qpll_vco",
              vco_load=False, spacing=KICK_SPACING, free_run=False):
    """Impulse sensitivity of the tank from charge kicks in one transient.

    With free_run the same start-up runs again with the kicks at zero, and
    each delay is read against it by kick_steps, spacing cycles apart.
    Otherwise the edges are fitted by kick_delays.
    """
    vdd = corner.vdd
    period = 1 / frequency
    starts = kick_times(SETTLE_S, period, kicks, spacing)
    stop = float(f"{starts[-1] + (spacing + 3) * period:.4e}")
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE_S:.6e} {KICK_A:.4e}",
                   f"{start + KICK_EDGE_S + KICK_FLAT_S:.6e} {KICK_A:.4e}",
                   f"{start + 2 * KICK_EDGE_S + KICK_FLAT_S:.6e} 0"]

    # The free run keeps the kicks' breakpoints, so both runs take the same
    # time steps, and only the transconductance that makes them current is
    # set to zero.
    if free_run:
        source = ["vkick kick 0 pwl(" + points[0]] + [f"+ {point}" for point in points[1:]]
        source[-1] += ")"
        source.append("gkick tankp tankn kick 0 1")
    else:
        source = ["ikick tankp tankn pwl(" + points[0]] + [f"+ {point}" for point in points[1:]]
        source[-1] += ")"
    body = characterise.oscillator_lines(vdd, cell=cell, vco_load=vco_load) + [
        "* start-up kick, then the sensitivity kicks",
        "istart  tankp tankn pulse(0 1m 20p 10p 10p 30p 1)",
        *source,
        ".option klu",
    ]
    transient = f"tran {STEP_S:.4e} {stop:.4e} 0 {STEP_S:.4e}"
    control = ["set wr_singlescale", "set wr_vecnames", "save v(tankp) v(tankn)",
               *code_alters(band, fine, vdd), f"alter vvc dc = {vctrl:.5f}",
               transient, "wrdata vco_kicks.txt v(tankp) v(tankn)"]
    if free_run:
        control += ["alter @gkick[gain] = 0", transient, "wrdata vco_free.txt v(tankp) v(tankn)"]
    control.append("echo @ done 1")
    stem = "vco_kicks"
    results = corner.simulate(stem, "qpll oscillator impulse sensitivity", body, control,
                              stem)
    characterise.need(results, ("done",), stem)
    wave = corner.wave("vco_kicks.txt", stop)
    time, tankp, tankn = wave["time"], wave["v(tankp)"], wave["v(tankn)"]
    centres = starts + KICK_EDGE_S + KICK_FLAT_S / 2
    try:
        edges = measure.crossings(time, tankp - tankn, 0.0, "rise")
        edges = edges[edges > 0.6 * SETTLE_S]
        if free_run:
            free = corner.wave("vco_free.txt", stop)
            free_edges = measure.crossings(free["time"], free["v(tankp)"] - free["v(tankn)"],
                                           0.0, "rise")
            free_edges = free_edges[free_edges > 0.6 * SETTLE_S]
            delays, phases, measured, residual = kick_steps(edges, free_edges, centres)
        else:
            delays, phases, measured, residual = kick_delays(edges, centres)
        before = edges[edges < starts[0]]
        if before.size < 2:
            raise ValueError("no whole cycle before the first kick")
    except ValueError as error:
        raise characterise.BenchError(f"{stem}: {error}") from None
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias_times = before[-2] + bias_phases * (before[-1] - before[-2])
    return characterise.Figure(
        VcoKicks(phases, delays / kick_charge(), measured, residual, bias_phases,
                 np.interp(bias_times, time, tankp), np.interp(bias_times, time, tankn)),
        corner.run_name(stem))


@dataclasses.dataclass(frozen=True)
class VcoNoise:
    freqs: np.ndarray         # Hz
    spectra: np.ndarray       # differential tank noise current at each bias point, A^2/Hz
    coil_conductance: float   # coil loss across the tank at the oscillation, S


def vco_noise(corner, band, fine, vctrl, kicks, frequency, cell="qpll_vco", vco_load=False):
    """Tank noise current at each bias point of the cycle, coil apart.

    The tank nodes are held by sources at each bias point and the noise
    current between them is read through controlled sources, which are
    noiseless. The coil would short the held nodes, so its loss noise comes
    from its admittance in a copy of it beside the oscillator.
    """
    vdd = corner.vdd
    body = [line for line in characterise.oscillator_lines(vdd, cell=cell, vco_load=vco_load)
            if not line.startswith("xcoil")]
    body += [
        "vfp     tankp 0 dc {vdd} ac 1",
        "vfn     tankn 0 dc {vdd}",
        "hsp     halfp 0 vfp 0.5",
        "hsn     sense halfp vfn -0.5",
        "* coil copy for its loss",
        "xcoil2  coilp coiln coilct 0 qpll_coil",
        "vcoil   coilct 0 dc 0",
        "icoil   coiln coilp dc 0 ac 1",
    ]
    control = [*code_alters(band, fine, vdd), f"alter vvc dc = {vctrl:.5f}",
               f"ac lin 1 {frequency:.6e} {frequency:.6e}",
               "let coil_y = real(1 / (v(coilp) - v(coiln)))",
               "echo @ coil_g $&coil_y"]
    names = []
    for index, (vp, vn) in enumerate(zip(kicks.bias_p, kicks.bias_n)):
        names.append(f"bias{index:02d}")
        control += [f"alter vfp dc = {vp:.5f}", f"alter vfn dc = {vn:.5f}",
                    *noise_control("sense", "vfp", names[-1])]
    stem = "vco_noise"
    results = corner.simulate(stem, "qpll oscillator noise at its bias points", body, control,
                              stem)
    (coil,) = characterise.need(results, ("coil_g",), stem)
    freqs, spectra = noise_results(corner, results, names, stem)
    spectra = np.array(spectra)
    if not coil[0] > 0:
        raise characterise.BenchError(f"{stem}: coil conductance {coil[0]} is not positive")
    return characterise.Figure(VcoNoise(freqs, spectra, float(coil[0])),
                               corner.run_name(stem))


def vco_timing_psd(freqs, kicks, noise, temperature_c, frequency):
    """Free-running timing PSD of the oscillator from its kicks and noise."""
    sensitivity = periodic_interp(kicks.phases, kicks.sensitivity, kicks.bias_phases)
    coil = 4 * BOLTZMANN * (temperature_c + 273.15) * noise.coil_conductance
    white, flicker = [], []
    for spectrum in noise.spectra:
        level, k = split_flicker(noise.freqs, spectrum, white_hz=frequency)
        white.append(level + coil)
        flicker.append(k)
    return oscillator_timing_psd(freqs, sensitivity, np.array(white), np.array(flicker))


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class PumpNoise:
    freqs: np.ndarray         # Hz
    spectrum: np.ndarray      # output current with both switches on, A^2/Hz


def pump_noise(corner, vctrl):
    """Output noise current of qpll_cp into vctrl, both switches on."""
    body = [
        "vdd     vdd  0 {vdd}",
        *characterise.logic_level("en", 1, corner.vdd),
        *characterise.bias_lines(),
        "xcp     up upb dn dnb vctrl ibias_cp vdd 0 qpll_cp",
        "vup     up   0 {vdd}",
        "vupb    upb  0 0",
        "vdn     dn   0 {vdd}",
        "vdnb    dnb  0 0",
        f"vc      vctrl 0 dc {vctrl:.5f} ac 1",
        "hsense  sense 0 vc 1",
    ]
    control = noise_control("sense", "vc", "pump")
    stem = "cp_noise"
    results = corner.simulate(stem, "qpll pump output noise", body, control, stem)
    freqs, (spectrum,) = noise_results(corner, results, ("pump",), stem)
    return characterise.Figure(PumpNoise(freqs, spectrum), corner.run_name(stem))


def pump_timing_psd(p, freqs, noise, overlap):
    """Output timing PSD of the pump noise, gated by the reset overlap."""
    white, k = split_flicker(noise.freqs, noise.spectrum, white_hz=1e9)
    flicker = k / noise.freqs
    current = gated_current_psd(noise.freqs, noise.spectrum, np.minimum(flicker, noise.spectrum),
                                overlap, p.f_ref, freqs)
    return current * pump_transfer(p, freqs)


# ---------------------------------------------------------------------------
# Dividers, buffers and detector edges
# ---------------------------------------------------------------------------
# Every switching node is held at mid-swing by a source behind a noiseless
# resistor, so each stage sits with its input at mid-swing too, and the
# noise current of each node is read in the source that holds it. Holding
# them all at once keeps the operating point easy: released one at a time,
# the dividers' latches took source stepping for every point. The CML pairs
# are differential, so each side counts at half its own jitter, and the
# feedback and detector edges come once a reference cycle.

OUTPUT_PAIRS = (("xquad.q", "xquad.qb"), ("xquad.cq", "xquad.cqb"))
DIVIDER_NODES = ("fbclk", "xdiv16.d2", "xdiv16.d4", "xdiv16.d8", "xdiv16.d16", "xdiv16.fbn",
                 "fb")
DETECTOR_NODES = ("up", "dn")
HELD_OHM = 1e-3

# Inputs of the counted stages that are not counted themselves. They are
# held too, so that no stage passes on the amplified noise of the one before
# it and the self-biased stages load their sources as a plain RC.
HELD_INPUTS = ("xquad.i", "xquad.ib", "xdiv16.x1.qb", "xdiv16.x2.qb", "xdiv16.x3.qb",
               "xdiv16.x4.qb")


def subcircuit_lines(netlist, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0] == ".ends" and inside:
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside:
            lines.append(line.lower())
    raise ValueError(f"{netlist}: no subcircuit {name}")


def inverter_chain(lines, start, end):
    """Gate and drain nodes of the inverters from port start to node end.

    Walks back from end through inverters (an NMOS and a PMOS sharing a
    drain) and coupling capacitors until it reaches start. A split-biased
    stage has its PMOS gate on a node of its own, so a stage's gate is its
    NMOS gate. Returns the (gate, drain) pairs from start to end.
    """
    inverters, couplings = {}, {}
    gates = {}
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            gates.setdefault(words[1], {}).setdefault(words[5], set()).add(words[2])
        elif len(words) >= 4 and words[3] == "cap_cmim":
            couplings.setdefault(words[1], []).append(words[2])
            couplings.setdefault(words[2], []).append(words[1])
    for drain, found in gates.items():
        if set(found) == {"sg13_lv_nmos", "sg13_lv_pmos"}:
            if len(found["sg13_lv_nmos"]) != 1:
                raise ValueError(f"{drain} is driven by NMOS gates {sorted(found['sg13_lv_nmos'])}")
            inverters[drain] = next(iter(found["sg13_lv_nmos"]))
    chain, node = [], end
    while node != start:
        if node not in inverters:
            raise ValueError(f"no inverter drives {node}")
        gate = inverters[node]
        chain.append((gate, node))
        if len(chain) > 12:
            raise ValueError(f"no path from {start} to {end}")
        if gate == start or gate in inverters:
            node = gate
            continue
        sources = [other for other in couplings.get(gate, []) if other == start
                   or other in inverters]
        if len(sources) != 1:
            raise ValueError(f"{gate} is fed by {sources or 'nothing'}, not one stage")
        node = sources[0]
    return chain[::-1]


@dataclasses.dataclass(frozen=True)
class Stages:
    """Switching nodes of the edge budget, by group, and the inputs held."""
    output: tuple             # single-ended nodes of an output chain
    pairs: tuple              # differential pairs ahead of it
    divider: tuple            # feedback edge nodes
    detector: tuple
    held: tuple               # inputs held but not counted

    def counted(self):
        return ([node for pair in self.pairs for node in pair] + list(self.output)
                + list(self.divider) + list(self.detector))

    def every(self):
        return self.counted() + list(self.held)

    def transient(self):
        return [node for node in self.every() if node not in self.detector]


def chain_node(netlist, chain, node):
    """Name of a node inside one of qpll_quad's chains.

    The extracted block is flat, and its inner nets carry the instance's
    name joined by an underscore (xbuf_q_s1 for the schematic's xbuf_q.s1).
    """
    flat = not any(line.split()[-1] == "qpll_obuf"
                   for line in subcircuit_lines(netlist, "qpll_quad"))
    return f"xquad.{chain}_{node}" if flat else f"xquad.{chain}.{node}"


CHAIN_PORTS = {
    "xbuf_i":  {"in": "xquad.ci",  "out": "out_i",  "fb": "fbclk"},
    "xbuf_ib": {"in": "xquad.cib", "out": "out_ib", "fb": "xquad.fbd_ib"},
    "xbuf_q":  {"in": "xquad.cq",  "out": "out_q",  "fb": "xquad.fbd_q"},
    "xbuf_qb": {"in": "xquad.cqb", "out": "out_qb", "fb": "xquad.fbd_qb"},
}


def stages_from(netlist):
    """The stage nodes, with the buffer chains read from qpll_obuf.

    The Q chain stands for the outputs, because the loop does not see it,
    and the I chain's feedback branch leads the divider's nodes. Every other
    node of the four chains is held as well. Left free, a chain sits at its
    trip points with a large gain, and the drawn block's coupling capacitors
    then bring its amplified noise into the counted nodes, which no
    switching chain would do.
    """
    lines = subcircuit_lines(netlist, "qpll_obuf")
    main = inverter_chain(lines, "in", "out")
    branch = inverter_chain(lines, "in", "fb")
    shared = {drain for _, drain in main}
    feedback = [(gate, drain) for gate, drain in branch if drain not in shared]

    def name(chain, node):
        return CHAIN_PORTS[chain].get(node) or chain_node(netlist, chain, node)

    output = [name("xbuf_q", drain) for _, drain in main]
    divider = [name("xbuf_i", drain) for _, drain in feedback if drain != "fb"]
    held = list(HELD_INPUTS)
    for chain in CHAIN_PORTS:
        for gate, drain in main + branch:
            held += [name(chain, gate), name(chain, drain)]
    counted = set(output) | set(divider) | set(DIVIDER_NODES)
    pairs = {node for pair in OUTPUT_PAIRS for node in pair}
    held = [node for node in dict.fromkeys(held) if node not in counted and node not in pairs]
    return Stages(tuple(output), OUTPUT_PAIRS, tuple(divider) + DIVIDER_NODES, DETECTOR_NODES,
                  tuple(held))


def node_name(node):
    return node.replace(".", "_")


@dataclasses.dataclass(frozen=True)
class StageNoise:
    current: dict             # node -> white noise current at mid-swing, A^2/Hz
    capacitance: dict         # node -> capacitance, F
    conductance: dict         # node -> conductance, S


def stage_noise(corner, levels, stages):
    """Noise current and capacitance of each switching node at mid-swing."""
    vdd = corner.vdd
    body = [
        "vdd     vdd  0 {vdd}",
        "vdrv    vdrv 0 {vdd}",
        *characterise.logic_level("en", 1, vdd),
        *characterise.logic_level("pfd_en", 1, vdd),
        *characterise.bias_lines(divider_load=False),
        "vtp     tankp 0 dc {vdd}",
        "vtn     tankn 0 dc {vdd}",
        "xquad   tankp tankn out_i out_q out_ib out_qb fbclk",
        "+       " + " ".join(["0"] * 20),
        "+       ibias_div vdd 0 qpll_quad",
        *[f"cload_{name} out_{name} 0 150f" for name in ("i", "q", "ib", "qb")],
        "xdiv16  fbclk fb vdd 0 qpll_div16",
        "vref    s_ref 0 dc 0",
        *characterise.driver_lines("s_ref", "ref", "refo"),
        "xpfd    refo fb pfd_en up upb dn dnb pd_err vdd 0 qpll_pfd",
        "xcp     up upb dn dnb vctrl ibias_cp vdd 0 qpll_cp",
        "vc      vctrl 0 dc {vdd/2}",
    ]
    body += ["* noise input, only for the input-referred figures",
             "vin     nin 0 dc 0 ac 1",
             "rin     nin 0 1k"]
    for node in stages.every():
        name = node_name(node)
        body += [f"vh_{name} h_{name} 0 dc {levels[node]:.5f} ac 0",
                 f"rh_{name} h_{name} {node} {HELD_OHM:g} noisy=0",
                 f"hh_{name} sense_{name} 0 vh_{name} 1"]
    control = []
    names = []
    for node in stages.counted():
        name = node_name(node)
        control += [*noise_control(f"sense_{name}", "vin", f"noise_{name}"),
                     f"alter @vh_{name}[acmag] = 1",
                     "ac lin 1 100meg 100meg",
                     f"let cap_{name} = imag(i(vh_{name})) / (2 * pi * 1e8)",
                     f"echo @ cap_{name} $&cap_{name}",
                     f"let g_{name} = real(i(vh_{name}))",
                     f"echo @ g_{name} $&g_{name}",
                     f"alter @vh_{name}[acmag] = 0"]
        names.append(name)
    stem = "stage_noise"
    results = corner.simulate(stem, "qpll divider, buffer and detector edge noise", body,
                              control, stem)
    freqs, spectra = noise_results(corner, results, [f"noise_{name}" for name in names], stem)
    current, capacitance, conductance = {}, {}, {}
    for node, name, spectrum in zip(stages.counted(), names, spectra):
        cap, admittance = characterise.need(results, (f"cap_{name}", f"g_{name}"), stem)
        # The source current flows out of the node, so a load reads negative. A
        # node with no conductance of its own keeps the whole switching time.
        if not cap[0] < 0:
            raise characterise.BenchError(f"{stem}: {node} is not a capacitive load")
        current[node] = split_flicker(freqs, spectrum, white_hz=1e9)[0]
        capacitance[node] = -float(cap[0])
        conductance[node] = max(-float(admittance[0]), 0.0)
    return characterise.Figure(StageNoise(current, capacitance, conductance),
                               corner.run_name(stem))


@dataclasses.dataclass(frozen=True)
class Edge:
    level: float              # mid-swing, V
    swing: float              # V
    slew: float               # at the rising mid-swing crossing, V/s


def rising_edge(time, value, last=3):
    """Mid-swing, swing and slew of the last rising edges of a waveform."""
    time, value = measure._pair(time, value)
    low, high = float(np.min(value)), float(np.max(value))
    if high - low <= 0:
        raise ValueError("the node never switches")
    level = 0.5 * (low + high)
    edges = measure.crossings(time, value, level, "rise")
    if edges.size < 1:
        raise ValueError("no rising edge")
    slope = np.gradient(value, time)
    slew = float(np.median(np.interp(edges[-last:], time, slope)))
    if not slew > 0:
        raise ValueError("rising edge with no positive slope")
    return Edge(level, high - low, slew)


def edge_figures(divider_wave, detector_wave, stages):
    """Edge of every stage node from the divider and detector transients."""
    edges = {}
    for node in stages.every():
        wave = detector_wave if node in stages.detector else divider_wave
        key = f"v({node})"
        if key not in wave:
            raise ValueError(f"no waveform of {node}")
        # the divider's first nanoseconds are its start-up
        inside = wave["time"] > 0.5 * wave["time"][-1]
        try:
            edges[node] = rising_edge(wave["time"][inside], wave[key][inside])
        except ValueError as error:
            raise ValueError(f"{node}: {error}") from None
    return edges


def stage_sigmas(noise, edges, stages):
    """Edge-time rms of the output, feedback and detector groups."""
    sigma = {node: stage_sigma(noise.current[node], noise.capacitance[node], edges[node].slew,
                               edges[node].swing, noise.conductance[node])
             for node in stages.counted()}
    output = sum((sigma[p] ** 2 + sigma[n] ** 2) / 4 for p, n in stages.pairs)
    output += sum(sigma[node] ** 2 for node in stages.output)
    feedback = sum(sigma[node] ** 2 for node in stages.divider)
    detector = sum(sigma[node] ** 2 for node in stages.detector)
    return math.sqrt(output), math.sqrt(feedback), math.sqrt(detector)


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

SOURCES = ("vco", "pump", "resistor", "divider")


@dataclasses.dataclass(frozen=True)
class Budget:
    freqs: np.ndarray         # Hz
    spectra: dict             # source -> output timing PSD, s^2/Hz
    reference: np.ndarray     # the reference floor's share, s^2/Hz

    def jitter(self, source):
        return rms_jitter(self.freqs, self.spectra[source])

    def total(self):
        return math.sqrt(sum(self.jitter(source) ** 2 for source in SOURCES))

    def reference_jitter(self):
        return rms_jitter(self.freqs, self.reference)

    def phase_noise_dbc(self, spectrum):
        """L(f) at the 4 GHz outputs of a timing PSD."""
        return dbc_from_phase_psd(np.maximum(spectrum, 1e-300) * (2 * math.pi * OUTPUT_HZ) ** 2)


def budget(p, vco_free, pump_current, overlap, temperature_c, sigmas, freqs=GRID_HZ):
    """Output timing PSD of each source through its loop transfer function.

    vco_free is the oscillator's free-running timing PSD on freqs, and
    sigmas the edge-time rms of the output, feedback and detector stages.
    The detector's edges count with the pump, and the feedback chain's with
    the dividers and buffers.
    """
    freqs = np.asarray(freqs, dtype=float)
    output, feedback, detector = sigmas
    rate = p.n * p.f_ref / 2
    spectra = {
        "vco": np.asarray(vco_free, dtype=float) * vco_transfer(p, freqs),
        "pump": (pump_timing_psd(p, freqs, pump_current, overlap)
                 + edge_jitter_psd(detector, p.f_ref) * feedback_transfer(p, freqs)),
        "resistor": resistor_spectrum(p, freqs, temperature_c),
        "divider": (edge_jitter_psd(output, rate) * np.ones_like(freqs)
                    + edge_jitter_psd(feedback, p.f_ref) * feedback_transfer(p, freqs)),
    }
    for name, spectrum in spectra.items():
        if spectrum.shape != freqs.shape or not np.all(np.isfinite(spectrum)):
            raise ValueError(f"the {name} spectrum is not finite on the grid")
    return Budget(freqs, spectra, reference_spectrum(p, freqs))


def write_spectra(budget_, path):
    """Phase noise at the outputs by source, one column each, in dBc/Hz."""
    columns = [budget_.freqs] + [budget_.phase_noise_dbc(budget_.spectra[name])
                                 for name in SOURCES]
    columns.append(budget_.phase_noise_dbc(budget_.reference))
    np.savetxt(path, np.column_stack(columns),
               header="freq_hz " + " ".join(f"{name}_dbc" for name in SOURCES) + " reference_dbc")
