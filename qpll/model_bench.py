# ---------------------------------------------------------------------------
# model_bench.py  behavioural loop rows at one corner
# ---------------------------------------------------------------------------
"""Loop rows of the model at the corner that signoff names.

    python3 -m qpll.model_bench [--plot]

The blocks are characterised on transistors at the corner, the model is
fitted to them, and the bench prints the closed-loop bandwidth and peaking
at the locked point, the Kvco range over which both rows hold, the cold
start with the logic, and the jitter budget by source.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from qpll import characterise, loopcalc, model_loop, noise
from qpll.loop_bench import BenchError, Report

COLD_STOP_S = 32e-6
LOCK_BAND_S = 15e-12
KVCO_SPAN_X = (0.6, 1.7)
KVCO_STEP_X = 0.01

RUNS = {
    "pump": "qpll_cp DC sweep over vctrl with qpll_bias (cp_dc, schematic)",
    "filter": "qpll_lpf admittance, AC (lpf_ac, schematic)",
    "detector": "qpll_pfd into qpll_cp, stepped phase offsets (pfd_tran, schematic)",
    "divider": "qpll_quad and qpll_div16 from an 8 GHz tank source (div_tran, schematic)",
    "vco": "qpll_vco codes and tuning law, one transient a point (vco_bands, vco_fine, "
           "vco_law, schematic)",
    "cold_start": "behavioural loop from reset with the logic by d_cosim (qpll.model_loop, "
                  "model fitted to the runs above)",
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


# ---------------------------------------------------------------------------
# Linear loop
# ---------------------------------------------------------------------------

def kvco_slope(params, vctrl):
    """Slope of the fitted tuning law at vctrl, Hz/V."""
    law_v = np.asarray(params.law_v, dtype=float)
    slope = np.gradient(np.asarray(params.law_hz, dtype=float), law_v)
    return float(np.interp(vctrl, law_v, slope))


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

def cold_start(params, folder):
    try:
        result = model_loop.run_loop(params, folder, COLD_STOP_S, logic=True)
    except (model_loop.SimulationError, ValueError) as error:
        raise BenchError(f"cold start: {error}") from None
    if result.value_at("cal_fail", COLD_STOP_S) == 1:
        raise BenchError("cold start: the band search set cal_fail")
    if result.trim_done is None:
        raise BenchError("cold start: the trim never finished")
    try:
        lock = result.lock_time(LOCK_BAND_S)
    except ValueError as error:
        raise BenchError(f"cold start: {error}") from None
    return result, lock


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run(corner, report, plot):
    for key, text in RUNS.items():
        report.run(key, f"{text} at {corner.name}")

    # blocks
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
    figures = {"pump": pump, "filter": lpf, "detector": detector, "divider": divider, "vco": vco}
    params = characterise.model_params(corner, figures)
    characterise.write_fit(params, corner.folder / "model_params.json")
    for key in ("pump", "filter", "detector", "divider", "vco"):
        report.cpu[key] = corner.cpu.get(key, 0.0)

    report.add("icp_ua", params.icp * 1e6, "detector")
    report.add("vmid_v", vmid, "pump")
    report.add("r_kohm", params.r / 1e3, "filter")
    report.add("c1_pf", params.c1 * 1e12, "filter")
    report.add("c2_pf", params.c2 * 1e12, "filter")
    report.add("reset_overlap_ps", params.reset_overlap * 1e12, "detector")
    report.add("pd_err_window_ps", params.pd_err_window * 1e12, "detector")
    report.add("divider_delay_ps", params.divider_delay * 1e12, "divider")
    report.add("vco_table_misfit_mhz", vco.value.misfit / 1e6, "vco")

    # cold start with the logic
    result, lock = cold_start(params, corner.folder / "cold_start")
    report.cpu["cold_start"] = result.cpu_s
    band = result.value_at("band", COLD_STOP_S)
    fine = result.value_at("fine", COLD_STOP_S)
    if band is None or fine is None:
        raise BenchError("cold start: the codes are unknown at the end")
    v_lock = float(np.mean(result.vctrl[result.time > COLD_STOP_S - 1e-6]))
    report.add("lock_time_us", lock * 1e6, "cold_start")
    report.add("trim_done_us", result.trim_done * 1e6, "cold_start")
    report.add("locked_band", band, "cold_start")
    report.add("locked_fine", fine, "cold_start")
    report.add("vctrl_locked_v", v_lock, "cold_start")

    # linear loop at the locked point
    p = loop_at(params, pump.value, v_lock)
    report.add("kvco_mhz_v", p.kvco / 1e6, "vco")
    report.add("bandwidth_mhz", loopcalc.bandwidth_hz(p) / 1e6, "linear")
    report.add("peaking_db", loopcalc.peaking_db(p), "linear")
    report.add("phase_margin_deg", loopcalc.phase_margin_deg(p), "linear")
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
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args(argv)
    report = Report()
    try:
        corner = characterise.Corner.from_environment()
        run(corner, report, args.plot)
    except (BenchError, ValueError) as error:
        report.write()
        print(f"error: {error}", file=sys.stderr)
        return 1
    report.write()
    return 0


if __name__ == "__main__":
    sys.exit(main())
