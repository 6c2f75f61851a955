# ---------------------------------------------------------------------------
# model_bench.py  behavioural loop rows at one corner
# ---------------------------------------------------------------------------
"""Loop rows of the model at the corner that signoff names.

    python3 -m qpll.model_bench [--plot | --linear]

The blocks are characterised on transistors at the corner, the model is
fitted to them, and the bench prints the closed-loop bandwidth and peaking
at the locked point, the Kvco range over which both rows hold, the cold
start with the logic, and the jitter budget by source.

With --linear the cold start runs only until the logic's search must have
released hold, and the linear loop is taken at the code it kept and at the
vctrl where the fitted law brings that code to 8.0 GHz, which is where the
cold start locks. The noise budget is left out.
"""

import argparse
import os
import sys

import numpy as np

from qpll import characterise, loopcalc, model_loop, noise
from qpll.loop_bench import BenchError, Report

COLD_STOP_S = 32e-6
SEARCH_STOP_S = 24e-6     # bias wait and search, 21.6 us on the longest path
LOCK_BAND_S = 15e-12
KVCO_SPAN_X = (0.6, 1.7)
KVCO_STEP_X = 0.01

RUNS = {
    "pump": "qpll_cp DC sweep over vctrl with qpll_bias, and its load on vctrl by AC "
            "(cp_dc, schematic)",
    "filter": "qpll_lpf admittance, AC (lpf_ac, schematic)",
    "detector": "qpll_pfd into qpll_cp, stepped phase offsets (pfd_tran, schematic)",
    "divider": "qpll_quad and qpll_div16 from an 8 GHz tank source (div_tran, schematic)",
    "vco": "qpll_vco codes and tuning law, one transient a point (vco_bands, vco_fine, "
           "vco_law, schematic)",
    "vctrl_load": "qpll_vco running at the law's code, a 50 mV step on vctrl through 100 ohm, "
                  "with the filter's C2, the pump's own load and the top level's wire "
                  "(vctrl_load, schematic)",
    "cold_start": "behavioural loop from reset with the logic by d_cosim (qpll.model_loop, "
                  "model fitted to the runs above)",
    "search": "behavioural loop from reset with the logic by d_cosim until the search has "
              "released hold (qpll.model_loop, model fitted to the runs above)",
    "lock_point": "vctrl at which the fitted law brings the kept code to 8.0 GHz (model)",
    "linear": "linear loop of the fitted pump, filter and Kvco at the locked point "
              "(qpll.loopcalc, model)",
    "vco_kicks": "qpll_vco charge kicks at the locked code, one transient (vco_kicks, "
                 "schematic)",
    "vco_noise": ".noise of qpll_vco at the bias points of its cycle (vco_noise, schematic)",
    "cp_noise": ".noise of qpll_cp with both switches on (cp_noise, schematic)",
    "stage_noise": ".noise of the divider, buffer and detector nodes at mid-swing "
                   "(stage_noise, schematic)",
    "budget": "noise budget through the linear loop (qpll.noise, estimate from the "
              "schematic runs above)",
}
LINEAR_RUNS = ("pump", "filter", "detector", "divider", "vco", "vctrl_load", "search", "lock_point",
               "linear")
FULL_RUNS = tuple(key for key in RUNS if key not in ("search", "lock_point"))


# ---------------------------------------------------------------------------
# Linear loop
# ---------------------------------------------------------------------------

def kvco_slope(params, vctrl):
    """Slope of the fitted tuning law at vctrl, Hz/V."""
    law_v = np.asarray(params.law_v, dtype=float)
    slope = np.gradient(np.asarray(params.law_hz, dtype=float), law_v)
    return float(np.interp(vctrl, law_v, slope))


def law_vctrl(params, band, fine, target=characterise.TARGET_HZ):
    """vctrl at which the fitted law, rising with vctrl, brings a code to the target."""
    law_v = np.asarray(params.law_v, dtype=float)
    law_hz = np.asarray(params.law_hz, dtype=float)
    if np.any(np.diff(law_hz) <= 0):
        raise ValueError("the tuning law must rise with vctrl")
    shift = target - params.tuning_hz[band][fine]
    if not law_hz[0] <= shift <= law_hz[-1]:
        raise ValueError(f"code ({band}, {fine}) needs {shift / 1e6:.1f} MHz, beyond the law")
    return float(np.interp(shift, law_hz, law_v))


def loop_at(params, pump, vctrl):
    """Linear loop at vctrl: the model's pulsed pump gain, scaled by the DC
    current's change from vmid to vctrl."""
    up, dn = pump.at(vctrl)
    up_mid, dn_mid = pump.at(pump.vmid)
    icp = params.icp * (up + dn) / (up_mid + dn_mid)
    return loopcalc.LoopParams(icp=icp, r=params.r, c1=params.c1, c2=params.c2,
                               kvco=kvco_slope(params, vctrl), n=params.n, f_ref=params.f_ref)


def kvco_hold_range(p, span=KVCO_SPAN_X, step=KVCO_STEP_X):
    """Lowest and highest Kvco scale, within span, over which both rows hold.

    The scales form one run of passing grid points that holds 1; None when
    the measured Kvco itself misses a row.
    """
    scales = np.round(np.arange(span[0], span[1] + step / 2, step), 6)
    if not np.any(np.isclose(scales, 1.0)):
        raise ValueError("the span must hold the measured Kvco")
    holds = [loopcalc.rows_hold(loopcalc.LoopParams(p.icp, p.r, p.c1, p.c2, p.kvco * scale,
                                                    p.n, p.f_ref)) for scale in scales]
    middle = int(np.argmin(np.abs(scales - 1.0)))
    if not holds[middle]:
        return None
    low = high = middle
    while low > 0 and holds[low - 1]:
        low -= 1
    while high < scales.size - 1 and holds[high + 1]:
        high += 1
    return float(scales[low]), float(scales[high])


# ---------------------------------------------------------------------------
# Cold start
# ---------------------------------------------------------------------------

def logic_run(params, folder, stop_s, what):
    """Cold start with the logic to stop_s, and the codes it holds there."""
    try:
        result = model_loop.run_loop(params, folder, stop_s, logic=True)
    except (model_loop.SimulationError, ValueError) as error:
        raise BenchError(f"{what}: {error}") from None
    if result.value_at("cal_fail", stop_s) == 1:
        raise BenchError(f"{what}: the band search set cal_fail")
    band = result.value_at("band", stop_s)
    fine = result.value_at("fine", stop_s)
    if band is None or fine is None:
        raise BenchError(f"{what}: the codes are unknown at the end")
    return result, band, fine


def kept_code(params, folder):
    """Codes that the search keeps and the time it released hold, from a
    cold start stopped after it."""
    result, band, fine = logic_run(params, folder, SEARCH_STOP_S, "search")
    if not result.times_of("hold", 1):
        raise BenchError("search: hold was never set")
    if result.value_at("hold", SEARCH_STOP_S) != 0:
        raise BenchError(f"search: hold is still set at {SEARCH_STOP_S * 1e6:.1f} us")
    released = result.times_of("hold", 0, after=result.times_of("hold", 1)[-1])
    return result, band, fine, released[-1]


def cold_start(params, folder):
    result, band, fine = logic_run(params, folder, COLD_STOP_S, "cold start")
    if result.trim_done is None:
        raise BenchError("cold start: the trim never finished")
    try:
        lock = result.lock_time(LOCK_BAND_S)
    except ValueError as error:
        raise BenchError(f"cold start: {error}") from None
    return result, lock, band, fine


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def fitted_model(corner, report, keys):
    """Block runs at the corner and the model fitted to them."""
    for key in keys:
        report.run(key, f"{RUNS[key]} at {corner.name}")

    pump = characterise.pump_currents(corner)
    vmid = pump.value.vmid
    lpf = characterise.filter_values(corner, vmid)
    detector = characterise.detector_timing(corner, vmid)
    try:
        stages = noise.stages_from(corner.netlist)
    except ValueError as error:
        raise BenchError(f"buffer chain: {error}") from None
    divider = characterise.divider_delay(corner, extra_nodes=stages.transient())
    vco = characterise.vco_tuning(corner, vmid)
    load = characterise.vctrl_load(corner, *vco.value.law_code, vmid)
    figures = {"pump": pump, "filter": lpf, "detector": detector, "divider": divider, "vco": vco,
               "vctrl_load": load}
    params = characterise.model_params(corner, figures)
    characterise.write_fit(params, corner.folder / "model_params.json")
    for key in ("pump", "filter", "detector", "divider", "vco", "vctrl_load"):
        report.cpu[key] = corner.cpu.get(key, 0.0)

    report.add("icp_ua", params.icp * 1e6, "detector")
    report.add("vmid_v", vmid, "pump")
    report.add("r_kohm", params.r / 1e3, "filter")
    report.add("c1_pf", params.c1 * 1e12, "filter")
    report.add("c2_pf", lpf.value.c2 * 1e12, "filter")
    report.add("vctrl_varactor_ff", load.value * 1e15, "vctrl_load")
    report.add("vctrl_pump_ff", pump.value.c_vctrl * 1e15, "pump")
    report.add("c2_loop_pf", params.c2 * 1e12, "vctrl_load")
    report.add("reset_overlap_ps", params.reset_overlap * 1e12, "detector")
    report.add("pd_err_window_ps", params.pd_err_window * 1e12, "detector")
    report.add("divider_delay_ps", params.divider_delay * 1e12, "divider")
    report.add("vco_table_misfit_mhz", vco.value.misfit / 1e6, "vco")
    return pump.value, params, stages


def linear_rows(report, p):
    report.add("kvco_mhz_v", p.kvco / 1e6, "vco")
    report.add("bandwidth_mhz", loopcalc.bandwidth_hz(p) / 1e6, "linear")
    report.add("peaking_db", loopcalc.peaking_db(p), "linear")
    report.add("phase_margin_deg", loopcalc.phase_margin_deg(p), "linear")


def run_linear(corner, report):
    pump, params, _ = fitted_model(corner, report, LINEAR_RUNS)
    result, band, fine, released = kept_code(params, corner.folder / "search")
    report.cpu["search"] = result.cpu_s
    v_lock = law_vctrl(params, band, fine)
    report.add("search_done_us", released * 1e6, "search")
    report.add("locked_band", band, "search")
    report.add("locked_fine", fine, "search")
    report.add("vctrl_locked_v", v_lock, "lock_point")
    linear_rows(report, loop_at(params, pump, v_lock))


def run(corner, report, plot):
    pump, params, stages = fitted_model(corner, report, FULL_RUNS)

    # cold start with the logic
    result, lock, band, fine = cold_start(params, corner.folder / "cold_start")
    report.cpu["cold_start"] = result.cpu_s
    v_lock = float(np.mean(result.vctrl[result.time > COLD_STOP_S - 1e-6]))
    report.add("lock_time_us", lock * 1e6, "cold_start")
    report.add("trim_done_us", result.trim_done * 1e6, "cold_start")
    report.add("locked_band", band, "cold_start")
    report.add("locked_fine", fine, "cold_start")
    report.add("vctrl_locked_v", v_lock, "cold_start")

    # linear loop at the locked point
    p = loop_at(params, pump, v_lock)
    linear_rows(report, p)
    hold = kvco_hold_range(p)
    if hold is None:
        report.add("kvco_hold_low_x", float("nan"), "linear")
        report.add("kvco_hold_high_x", float("nan"), "linear")
    else:
        report.add("kvco_hold_low_x", hold[0], "linear")
        report.add("kvco_hold_high_x", hold[1], "linear")

    # noise budget
    frequency = params.frequency(band, fine, v_lock)
    kicks = noise.vco_kicks(corner, band, fine, v_lock, frequency)
    tank = noise.vco_noise(corner, band, fine, v_lock, kicks.value, frequency)
    pump_noise = noise.pump_noise(corner, v_lock)
    try:
        edges = noise.edge_figures(corner.wave("div_tran.txt", 0.0),
                                   corner.wave("pfd_tran.txt", 0.0), stages)
    except ValueError as error:
        raise BenchError(f"stage edges: {error}") from None
    stage_noise = noise.stage_noise(corner, {node: edge.level for node, edge in edges.items()},
                                    stages)
    for key in ("vco_kicks", "vco_noise", "cp_noise", "stage_noise"):
        report.cpu[key] = corner.cpu.get(key, 0.0)

    if not os.environ.get("SIGNOFF_TEMP"):
        raise BenchError("not run under signoff: missing SIGNOFF_TEMP")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    try:
        free = noise.vco_timing_psd(noise.GRID_HZ, kicks.value, tank.value, temperature,
                                    frequency)
        sigmas = noise.stage_sigmas(stage_noise.value, edges, stages)
        budget = noise.budget(p, free, pump_noise.value, params.reset_overlap, temperature,
                              sigmas)
    except ValueError as error:
        raise BenchError(f"noise budget: {error}") from None

    report.add("kick_residual_fs", kicks.value.residual * 1e15, "vco_kicks")
    report.add("vco_free_pn_1mhz_dbc",
               float(np.interp(6.0, np.log10(noise.GRID_HZ), budget.phase_noise_dbc(free))),
               "vco_noise")
    for source in noise.SOURCES:
        report.add(f"jitter_{source}_ps", budget.jitter(source) * 1e12, "budget")
    report.add("jitter_ps", budget.total() * 1e12, "budget")
    report.add("jitter_reference_ps", budget.reference_jitter() * 1e12, "budget")
    report.add("reference_floor_dbc", noise.REFERENCE_FLOOR_DBC, "budget")
    spectra = corner.folder / "phase_noise.txt"
    noise.write_spectra(budget, spectra)
    if plot:
        from qpll import plots
        plots.plot_phase_noise(plots.read_phase_noise(spectra), corner.folder / "phase_noise.png",
                               f"Phase noise at the outputs by source, {corner.name} "
                               "(estimate, schematic)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--plot", action="store_true")
    mode.add_argument("--linear", action="store_true",
                      help="the linear loop at the kept code, without the cold start and noise")
    args = parser.parse_args(argv)
    report = Report()
    try:
        corner = characterise.Corner.from_environment()
        if args.linear:
            run_linear(corner, report)
        else:
            run(corner, report, args.plot)
    except (BenchError, ValueError) as error:
        report.write()
        print(f"error: {error}", file=sys.stderr)
        return 1
    report.write()
    return 0


if __name__ == "__main__":
    sys.exit(main())
