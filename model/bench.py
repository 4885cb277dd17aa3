#!/usr/bin/env python3
"""Model bench: cold start with the control logic, loop gain over N and the step check.

Every figure here comes from the behavioural model fitted at the corner, not from transistors.
"""

import argparse
import concurrent.futures
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import measure, spicerun  # noqa: E402
from model import corner_fit, fit, loop_gain, loop_model  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 25e-12
T_REF0 = 2e-9
LOCK_WINDOW_PS = 20.0
COLD_RATIOS = tuple(range(16, 25))
COLD_STOP = 3.0e-6
PROBE_STOP = 1.2e-6
# The cold start runs at 40 ps steps, with 2 ps steps near DIV's rising edges so that the
# XSPICE bridges pass those edges to the detectors and the logic within 2 ps. CNTCLK is drawn
# with edges of about 70 ps, which its count never notices and which spare the step control.
TMAX = 40e-12
EDGE_STEP = 2e-12
COUNT_EDGE = 4
PROBE_TMAX = TMAX
PROBE_MARGIN = 2 * T_REF
HOLD_CYCLES = 32
HOLD_CAP = 1e-12
STEP_N = 20
STEP = 50e-12
STEP_CYCLES = 60

# Band tracking over a temperature ramp. The drift is the drift bench's worst band from -40 to
# 125 C at each corner (schematic), positive where the ring runs faster hot. At ss that is -5.0%,
# which may leave VCTRL short of a comparator, so ss takes tt's 8.1% with its own sign. The drift
# starts just after the cold start's LOCK at N = 20, and its ramp asks VCTRL for a third of the
# slew that the saturated detector gives C1, so that the loop follows it.
TRACK_N = 20
TRACK_DRIFT = {"tt": 0.081, "ss": -0.081, "ff": 0.179}
TRACK_DELAY = 0.1e-6
TRACK_SLEW_SHARE = 1 / 3
TRACK_RAMP_MIN = 2.0e-6
TRACK_TMAX = 10e-12
# the logic's hold after a step and one judged lock window with its handshake
TRACK_TAIL = (768 + 64 + 20) * T_REF
# a band held this many cycles in a row counts as settled, so the glide's dither is not counted
TRACK_SETTLED = 32
TRACK_END = TRACK_TAIL + 0.2e-6
COMPARE_HIGH = 0.45
COMPARE_LOW = 0.25

# DIV's error at the release (DIV late positive). Half a period off is ambiguous to both
# detectors, so the largest release stops 100 ps short of it.
RELEASE_ERRORS = tuple(sign * error for error in (0.5e-9, 1.0e-9, 1.5e-9, 1.75e-9, 1.9e-9)
                       for sign in (-1, 1))

# At doubled ring loads the cold starts run at N = 16, 20 and 24 only, the ratios that
# lock_time_2x is taken over, which keeps CI's CPU in its budget.
COLD_RATIOS_2X = (16, 20, 24)
RELEASE_TOLERANCE = 50e-12
# DIV's first edge after the release falls within one DIV period of it, so where DIV runs faster
# than REF a late error near half a period cannot be had: the edge before it would come after the
# release, and the detectors would see that one first, early. Such a target is cut to the latest
# that DIV's period allows, with the edges this far clear of the release.
RELEASE_MARGIN = 60e-12
RELEASE_LEAD = 1.5 * T_REF

LOGIC = ROOT / "logic" / "pll_ctrl.sv"
NDIV_ADDRESS = 1
ALL_CELLS = ["bias", "ldo", "vco_gm", "ring", "cml2cmos", "prescaler", "swallow", "refbuf",
             "pd", "pd_vi", "fd", "fd_cp", "lpf"]

LOGIC_INPUTS = (["ref_clk", "rst_n", "cntclk", "div", "fd_up", "fd_dn", "reg_write"]
                + [f"reg_addr{k}" for k in (1, 0)] + [f"reg_wdata{k}" for k in range(7, -1, -1)]
                + ["vctrl_hi", "vctrl_lo"])
LOGIC_OUTPUTS = ([f"reg_rdata{k}" for k in range(8, -1, -1)]
                 + ["en_bias", "en_reg", "pre", "en_pd", "en_fd", "cnten"]
                 + [f"band{k}" for k in range(4, -1, -1)] + [f"swallow{k}" for k in range(3, -1, -1)]
                 + ["lock", "los", "cal_done", "cal_fail"])


class ModelBenchError(spicerun.SimulationError):
    pass


# ---------------------------------------------------------------- logic

def compile_logic(workdir, source=LOGIC):
    """Icarus image of the control logic for d_cosim; a timescale is supplied ahead of it."""
    source = Path(source)
    if not source.exists():
        raise ModelBenchError(f"{source} is missing: the cold start needs the control logic")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    timescale = workdir / "timescale.sv"
    timescale.write_text("`timescale 1ps/1ps\n")
    image = workdir / "pll_ctrl.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "pll_ctrl", "-o", str(image),
                           str(timescale), str(source)], capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        raise ModelBenchError("iverilog failed on the control logic:\n" + done.stdout
                              + done.stderr)
    return image


# ---------------------------------------------------------------- cold-start deck

def band_params(params):
    anchors = sorted(params["bands"])
    count = len(corner_fit.ANCHORS)
    if len(anchors) != count or (anchors[0], anchors[-1]) != (0, 31):
        raise ModelBenchError(f"band curves at {anchors}: the model needs {count} bands "
                              "from 0 to 31")
    words = [f"a_{index}={band}" for index, band in enumerate(anchors)]
    for index, band in enumerate(anchors):
        words += [f"c{k}_{index}={value:.8e}" for k, value in enumerate(params["bands"][band])]
    return words


def constant_bits(names, value):
    lines = []
    for position, name in enumerate(names):
        high = (value >> (len(names) - 1 - position)) & 1
        lines.append(f"A{name} d{name} {'pullup_logic' if high else 'pulldown_logic'}")
    return lines


def track_stop_lines(delay):
    """astop rises delay after the first band change while LOCK is high."""
    lines = ["* end of the run, a fixed time after the first band step in lock"]
    for k in range(5):
        lines += [f"Aseen{k} dband{k} dband{k}_late edge_delay",
                  f"Achange{k} [dband{k} dband{k}_late] dchange{k} xor_logic"]
    lines += [".model edge_delay d_buffer(rise_delay=100p fall_delay=100p)",
              ".model xor_logic d_xor(rise_delay=1p fall_delay=1p)",
              "Achanged [dchange0 dchange1 dchange2 dchange3 dchange4] dchanged or_fd",
              "Asteplock [dchanged dlock] dstepclk and_logic",
              "Astepff high dstepclk low low dstepped dsteppedbar dff_fd",
              "Astop dstepped dstop stop_delay",
              f".model stop_delay d_buffer(rise_delay={delay:.6e} fall_delay=1p)",
              "Astopdac [dstop] [astop] dac_logic"]
    return lines


def pump_words(params):
    """fd_pump's parameters: each polarity's polynomial in VCTRL and the span it was fitted on."""
    words = [f"up{k}={value:.6e}" for k, value in enumerate(params["fd_up"])]
    words += [f"dn{k}={value:.6e}" for k, value in enumerate(params["fd_dn"])]
    low, high = params["fd_span"]
    return words + [f"v_low={low:g}", f"v_high={high:g}"]


def settle_stop_lines(vdd, window=LOCK_WINDOW_PS * 1e-12, hold=HOLD_CYCLES * T_REF):
    """astop rises once LOCK has been high, and every DIV edge within window of its REF edge,
    for hold in a row.

    Each edge is sampled window after the other's rise, so both are high only while the two
    rises lie within window of each other. A capacitor charges while that holds and LOCK is high,
    and empties at once when either fails. The lock time itself is read from the record.
    """
    charge = 0.5 * vdd * HOLD_CAP / hold
    return ["* end of the run, once the phase has held inside its window with LOCK high",
            "Arefdly dref_clk dref_late window_delay",
            "Adivdly ddiv ddiv_late window_delay",
            f".model window_delay d_buffer(rise_delay={window:.6e} fall_delay={window:.6e})",
            "Adivseen ddiv dref_late low low ddiv_seen ddiv_seenbar dff_fd",
            "Arefseen dref_clk ddiv_late low low dref_seen dref_seenbar dff_fd",
            "Asettled [ddiv_seen dref_seen dlock] dsettled and_logic",
            "Asettleddac [dsettled] [asettled] dac_logic",
            f"Bhold 0 astop I={charge:.6e}*v(asettled)/{vdd:g}"
            f" - 1e-2*v(astop)*(1 - v(asettled)/{vdd:g})",
            f"Chold astop 0 {HOLD_CAP:g}"]


def comparator_lines():
    """VCTRL comparators at 0.45 and 0.25 V, standing in for the ones the analog side provides."""
    return ["* VCTRL comparators",
            "Acmphigh [vctrl] [dvctrl_hi] cmp_high",
            f".model cmp_high adc_bridge(in_low={COMPARE_HIGH} in_high={COMPARE_HIGH} "
            "rise_delay=1p fall_delay=1p)",
            "Acmplow [vctrl] [dvctrl_above_lo] cmp_low",
            f".model cmp_low adc_bridge(in_low={COMPARE_LOW} in_high={COMPARE_LOW} "
            "rise_delay=1p fall_delay=1p)",
            "Acmpinv dvctrl_above_lo dvctrl_lo inv_fd"]


def cold_deck(params, n, image, theta0, tstop, tmax=TMAX, stop=None, track=None, shift=None):
    """Cold start: reset, an NDIV write of n, then the logic's own sequence to lock.

    With stop set to "release" the run ends PROBE_MARGIN after EN_PD rises, and with "lock" once
    LOCK and the phase have held for HOLD_CYCLES reference cycles; tstop bounds it either way.
    Without track the VCTRL comparators are held low, so the cold start ends before any band step.
    track holds the oscillator's drift, its start and its ramp time, and the comparators then
    watch VCTRL.
    """
    vdd = params["vdd"]
    release_reset = T_REF0 + 1.5 * T_REF
    write_on, write_off = T_REF0 + 3.5 * T_REF, T_REF0 + 4.5 * T_REF
    curve = fit.pwl_table(*fit.pd_table(numpy.asarray(params["pd_curve"][0]),
                                        numpy.asarray(params["pd_curve"][1])
                                        / loop_model.FITTED_GM))
    logic_in = " ".join("d" + name for name in LOGIC_INPUTS)
    logic_out = " ".join("d" + name for name in LOGIC_OUTPUTS)
    analog = ["band4", "band3", "band2", "band1", "band0", "swallow3", "swallow2", "swallow1",
              "swallow0", "pre", "en_bias", "lock", "en_pd"]
    words = band_params(params)
    oscillator = "\n".join("+ " + " ".join(words[k:k + 4]) for k in range(0, len(words), 4))
    memory = min(max(params["memory"], loop_model.MEMORY_RANGE[0]), loop_model.MEMORY_RANGE[1])
    ending, saved = [], ["v(ref)", "v(div)", "v(vctrl)", "v(alock)", "v(aen_pd)"]
    saved += [f"v(aband{k})" for k in range(5)]
    heat, record = [], []
    bound = [f"+ t_edge_step={EDGE_STEP:g} k_count={COUNT_EDGE:g}"]
    if shift is not None:
        heat = [f"+ theta_shift={shift['cycles']:.8f} t_shift={shift['start_s']:.6e}"]
    if track is not None:
        bound = []
        heat += [f"+ drift={track['drift']:.6g} t_drift={track['start']:.6e} "
                 f"t_ramp={track['ramp']:.6e}"]
        ending = track_stop_lines(TRACK_END)
        saved += ["v(apre)", "v(astop)"]
        record = ["wrdata track.txt v(ref) v(div) v(vctrl) v(alock) v(apre) "
                  + " ".join(f"v(aband{k})" for k in range(4, -1, -1))]
    if stop == "release":
        ending = ["* end of the run, a fixed count of cycles after the release",
                  "Astop den_pd dstop stop_delay",
                  f".model stop_delay d_buffer(rise_delay={PROBE_MARGIN:.6e} fall_delay=1p)",
                  "Astopdac [dstop] [astop] dac_logic"]
        saved.append("v(astop)")
    elif stop == "lock":
        ending = settle_stop_lines(vdd)
        saved.append("v(astop)")
    final = []
    for k in range(5):
        final += [f"let final_band{k} = v(aband{k})[length(v(aband{k})) - 1]",
                  f"print final_band{k}"]
    lines = [
        f"* Oranis-Ring behavioural cold start at N = {n}",
        f".param vdd={vdd} rvar={params['rvar']} cvar={params['cvar']}",
        "Vdd vdd 0 {vdd}",
        "",
        "* reference through 100 ohm, reset and the NDIV write",
        f"Vref refsrc 0 PULSE(0 {{vdd}} {T_REF0 - EDGE / 2:.6e} {EDGE:g} {EDGE:g} "
        f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
        "Rref refsrc ref 100",
        "Cref ref 0 5f",
        f"Vrst rst 0 PWL(0 0 {release_reset:.6e} 0 {release_reset + EDGE:.6e} {{vdd}})",
        f"Vwrite write 0 PWL(0 0 {write_on:.6e} 0 {write_on + EDGE:.6e} {{vdd}} "
        f"{write_off:.6e} {{vdd}} {write_off + EDGE:.6e} 0)",
        "Aadc [ref rst write div cntclk] [dref_clk drst_n dreg_write ddiv dcntraw] adc_logic",
        ".model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        *constant_bits(["reg_addr1", "reg_addr0"], NDIV_ADDRESS),
        *constant_bits([f"reg_wdata{k}" for k in range(7, -1, -1)], n),
        *(comparator_lines() if track is not None
          else constant_bits(["vctrl_hi", "vctrl_lo"], 0)),
        ".model pullup_logic d_pullup",
        ".model pulldown_logic d_pulldown",
        "",
        "* control logic",
        f"Alogic [{logic_in}] [{logic_out}] pll_ctrl",
        f'.model pll_ctrl d_cosim simulation="ivlng" sim_args=["{image.name}"] delay=1p',
        "Acnt [dcntraw dcnten] dcntclk and_logic",
        ".model and_logic d_and(rise_delay=1p fall_delay=1p)",
        "Adac [" + " ".join("d" + name for name in analog) + "] ["
        + " ".join("a" + name for name in analog) + "] dac_logic",
        ".model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        "",
        "* ring supply and its load",
        f"Vreg vregsrc 0 {params['vreg0']:.6g}",
        f"Rreg vregsrc vreg {params['r_vreg']:.6g}",
        f"Creg vreg 0 {max(params['c_vreg'], 1e-15):.6g}",
        f"Bring vreg 0 I={params['g_ring']:.6g}*(v(vctrl)-{params['vpre']:.4f})",
        "",
        "* oscillator, prescaler and swallow counter",
        "Nvco vctrl vreg aband4 aband3 aband2 aband1 aband0 aswallow3 aswallow2 aswallow1 "
        "aswallow0 div cntclk vdd 0 osc_fit",
        f".model osc_fit vco_bank f_ref={F_REF:g} t_ref0={T_REF0:g} theta0={theta0:.8f} n0={n}",
        oscillator,
        f"+ f_max={params['f_max']:.6e} f_min={params['f_min']:.6e} "
        f"v_low={corner_fit.control_span(params)[0]:g} v_high={corner_fit.control_span(params)[1]:g}",
        f"+ k_push={params['k_push']:.6g} vreg0={params['vreg0']:.6g}",
        *heat,
        *bound,
        "Cdiv div 0 5f",
        "Ccnt cntclk 0 5f",
        "",
        "* sampling detector and converter, fed while EN_PD is high",
        "Apdgate1 [dref_clk den_pd] drefpd and_logic",
        "Apdgate2 [ddiv den_pd] ddivpd and_logic",
        "Apddac [drefpd ddivpd] [refpd divpd] dac_pd",
        ".model dac_pd dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        "Npd refpd divpd terr curve hold vdd 0 pd_fit",
        f".model pd_fit pd_sample memory={memory:.6g}",
        "Acurve terr curve pd_curve",
        f".model pd_curve pwl({curve})",
        "Nvi hold vctrl vdd 0 vi_fit",
        f".model vi_fit vi_conv gm={loop_model.FITTED_GM:g} i_sat={loop_model.FITTED_I_SAT:g} "
        f"tau={params['tau_vi']:.6g}",
        "",
        "* frequency detector, cleared while EN_FD is low",
        "* The threshold delays both edges. A short fall delay lets a pulse under the threshold",
        "* leave the delayed copy high, and every later lock cycle then passes a pulse.",
        "Afdgate1 [dref_clk den_fd] dreffd and_logic",
        "Afdgate2 [ddiv den_fd] ddivfd and_logic",
        "Ahigh high pullup_logic",
        "Alow low pulldown_logic",
        "Aupff high dreffd low reset up upbar dff_fd",
        "Adnff high ddivfd low reset dn dnbar dff_fd",
        ".model dff_fd d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        "Aboth [up dn] both reset_fd",
        ".model reset_fd d_and(rise_delay=30p fall_delay=1p)",
        "Aidle den_fd idle inv_fd",
        ".model inv_fd d_inverter(rise_delay=1p fall_delay=1p)",
        "Areset [both idle] reset or_fd",
        ".model or_fd d_or(rise_delay=1p fall_delay=1p)",
        "Aupdly up updly threshold_fd",
        "Adndly dn dndly threshold_fd",
        f".model threshold_fd d_buffer(rise_delay={params['t_fd']:.6e} "
        f"fall_delay={params['t_fd']:.6e})",
        "Aupfd [up updly] dfd_up and_logic",
        "Adnfd [dn dndly] dfd_dn and_logic",
        "Afddac [dfd_up dfd_dn] [upa dna] dac_pd",
        "Npump upa dna vctrl vdd 0 pump_fit",
        ".model pump_fit fd_pump " + " ".join(pump_words(params)),
        "",
        "* filter and its precharge buffer",
        f"R1 vctrl vc1 {{rvar*{params['r_zero']:.6g}}}",
        f"C1 vc1 0 {{cvar*{params['c_zero']:.6g}}}",
        f"C2 vctrl 0 {{cvar*{params['c_pole']:.6g}}}",
        "Npre apre aen_bias vc1 vdd 0 pre_fit",
        f".model pre_fit preset_buf vpre={params['vpre']:.6g} i_max={params['i_precharge']:.6g}",
        ".ic v(vctrl)=0 v(vc1)=0",
        "",
        *ending,
        ".options method=trap",
        f".tran 1p {tstop:.6e} 0 {tmax:g}",
        ".control",
        "save " + " ".join(saved),
        *([f"stop when v(astop) > {vdd / 2:g}"] if stop is not None or track else []),
        "run",
        "wrdata cold.txt v(ref) v(div) v(vctrl) v(alock) v(aen_pd) v(aband4)",
        *record,
        *final,
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


def oscillator_limits(params):
    """Frequency bounds of the behavioural ring, outside the slowest and fastest measured points."""
    low, high = corner_fit.control_span(params)
    slow = corner_fit.band_frequency(params, 31, low)
    fast = corner_fit.band_frequency(params, 0, high)
    return max(0.5 * slow, 0.2e9), 1.2 * fast


def cold_run(workdir, params, n, image, theta0, tstop, tmax=TMAX, stop=None, shift=None):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    link = workdir / image.name
    if link.resolve() != image.resolve():
        link.unlink(missing_ok=True)
        link.symlink_to(image.resolve())
    # The stop is the deck's own breakpoint, which ngspice reports as "doAnalyses: pause
    # requested"; the record up to it is complete.
    log = spicerun.run(cold_deck(params, n, image, theta0, tstop, tmax, stop, shift=shift),
                       workdir,
                       name="cold", osdi=loop_model.compile_models(),
                       allowed=("pause requested",) if stop else ())
    time, ref, div, vctrl, lock, enable, search = spicerun.read_table(workdir / "cold.txt", 6)
    found = spicerun.results(log, [f"final_band{k}" for k in range(5)])
    band = sum(int(found[f"final_band{k}"] > params["vdd"] / 2) << k for k in range(5))
    return {"time": time, "ref": ref, "div": div, "vctrl": vctrl, "lock": lock,
            "enable": enable, "search": search, "band": band}


def precharge_error(run, vpre, vdd):
    """|VCTRL - VPRE| when the band search sets its first bit, just ahead of the first count."""
    start = first_rise(run["time"], run["search"], vdd / 2)
    if start is None:
        raise ModelBenchError("the band search never set its first bit")
    return abs(float(numpy.interp(start, run["time"], run["vctrl"])) - vpre)


def first_rise(time, values, level):
    """Time of the first rising crossing of level, or None."""
    try:
        return float(measure.edge_times(time, values, level)[0])
    except measure.MeasurementError:
        return None


def release_error(run, vdd):
    """DIV's time error at the release (s, DIV late positive), or (None, None) without one.

    The release is EN_PD's rise. DIV's first edge after it is predicted from DIV's last edge
    before it and its free period there (the median of the last five, which leaves out the one
    that a release_shift step lengthens), and taken against REF's first edge after it. The
    prediction leaves out what the detectors do between the release and that edge, which moves
    the edge itself by tens of picoseconds.
    """
    release = first_rise(run["time"], run["enable"], vdd / 2)
    if release is None:
        return None, None
    ref_edges = measure.edge_times(run["time"], run["ref"], vdd / 2)
    div_edges = measure.edge_times(run["time"], run["div"], vdd / 2)
    before = div_edges[div_edges < release][-6:]
    if before.size < 6:
        raise ModelBenchError("under six DIV edges before the release")
    after = ref_edges[ref_edges > release]
    if after.size == 0:
        raise ModelBenchError("no REF edge after the release")
    period = float(numpy.median(numpy.diff(before)))
    predicted = before[-1] + period * numpy.ceil((release - before[-1]) / period)
    return release, float(predicted - after[0])


def lock_time(time, ref, div, lock, release, vdd, window_ps=LOCK_WINDOW_PS):
    """The later of LOCK's last rise and the entry into the phase window for good.

    LOCK counts only where it is still high at the end of the record, and the phase only where
    it stays inside the window to the end. Where either never happens its time and time_s are
    None and locked is 0; the run's length never stands for a lock time.
    """
    t_lock = None
    if float(lock[-1]) > vdd / 2:
        rises = crossings(time, lock, vdd / 2, rising=True)
        t_lock = float(rises[-1]) if rises.size else float(time[0])
    t_phase = None
    if release is not None:
        ref_edges = measure.edge_times(time, ref, vdd / 2)
        div_edges = measure.edge_times(time, div, vdd / 2)
        div_edges = div_edges[div_edges > release]
        if div_edges.size > 2:
            times, errors = measure.phase_error(ref_edges, div_edges, times=True)
            try:
                t_phase = float(times[measure.entry_index(errors, window_ps)])
            except measure.MeasurementError:
                t_phase = None
    locked = t_lock is not None and t_phase is not None
    return {"lock_s": t_lock, "phase_s": t_phase,
            "time_s": max(t_lock, t_phase) if locked else None,
            "locked": int(locked)}


def release_name(error):
    """Run folder suffix of a release, for example late1900 or early500 (ps)."""
    return f"{'late' if error > 0 else 'early'}{abs(error) * 1e12:.0f}"


def probe(workdir, params, n, image):
    """DIV's phase at the release and VCTRL's precharge error, from one run that ends just after
    EN_PD rises; the detectors are idle until then."""
    vdd = params["vdd"]
    run = cold_run(Path(workdir) / f"n{n}_probe", params, n, image, 0.0, PROBE_STOP,
                   PROBE_TMAX, "release")
    release, error = release_error(run, vdd)
    if release is None:
        raise ModelBenchError(f"N = {n}: the logic did not release the loop within "
                              f"{PROBE_STOP * 1e6:g} us")
    div_edges = measure.edge_times(run["time"], run["div"], vdd / 2)
    before = div_edges[div_edges < release][-5:]
    if before.size < 5:
        raise ModelBenchError(f"N = {n}: under five DIV edges before the release")
    ref_edges = measure.edge_times(run["time"], run["ref"], vdd / 2)
    return {"release_s": release, "error_s": error, "band": run["band"],
            "div_period_s": float(numpy.median(numpy.diff(before))),
            "ref_lead_s": float(ref_edges[ref_edges > release][0] - release),
            "precharge_error_v": precharge_error(run, params["vpre"], vdd)}


def release_shift(found_probe, target):
    """DIV's phase step (cycles) and the time it starts, so that a run that matches the probe up
    to then is released with DIV off by target instead of the probe's error.

    The step is made RELEASE_LEAD before the release, after the band search's last count, so
    the search and the release time stay the probe's. A later DIV is less phase, and a cycle of
    its phase is DIV's own period at VPRE, which the probe measured.
    """
    cycles = (found_probe["error_s"] - target) / found_probe["div_period_s"]
    return {"cycles": float(cycles - numpy.round(cycles)),
            "start_s": found_probe["release_s"] - RELEASE_LEAD}


def release_target(found_probe, target):
    """target (s, DIV late positive) cut to the errors that DIV's first edge after the release can
    have: later than the release and earlier than one DIV period after it, by RELEASE_MARGIN."""
    lead = found_probe["ref_lead_s"]
    early = -lead + RELEASE_MARGIN
    late = found_probe["div_period_s"] - lead - RELEASE_MARGIN
    return min(max(target, early), late)


def cold_start(workdir, params, n, image, found_probe, asked):
    """A cold start released with DIV off by asked (s, late positive), or by the nearest error that
    DIV's period allows (release_target).

    DIV's phase is stepped just ahead of the release (release_shift) so that DIV is that far off
    at the release. The run ends once LOCK and the phase have held for HOLD_CYCLES, and runs again to
    COLD_STOP where its record does not show a lock.
    """
    vdd = params["vdd"]
    target = release_target(found_probe, asked)
    name = f"n{n}_{release_name(target)}"
    shift = release_shift(found_probe, target)
    run = cold_run(Path(workdir) / name, params, n, image, 0.0, COLD_STOP, TMAX, "lock", shift)
    release, error = release_error(run, vdd)
    if release is None or abs(error - target) > RELEASE_TOLERANCE:
        raise ModelBenchError(f"N = {n}: released with DIV {error} s off against {target} s")
    found = lock_time(run["time"], run["ref"], run["div"], run["lock"], release, vdd)
    # A run that LOCK did not stop went on to COLD_STOP already, as the long run would.
    stopped = run["time"][-1] < COLD_STOP * (1 - 1e-9)
    if stopped and not found["locked"]:
        run = cold_run(Path(workdir) / f"{name}_long", params, n, image, 0.0, COLD_STOP,
                       shift=shift)
        release, error = release_error(run, vdd)
        found = lock_time(run["time"], run["ref"], run["div"], run["lock"], release, vdd)
    after = run["time"] >= (release if release is not None else run["time"][-1])
    found.update({"n": n, "asked_s": asked, "target_s": target, "shift": shift, "release_s": release,
                  "release_error_s": error, "band": run["band"], "stop_s": float(run["time"][-1]),
                  "vctrl_min": float(run["vctrl"][after].min()),
                  "vctrl_max": float(run["vctrl"][after].max())})
    return found


def case_text(case):
    """One line on a cold start: its release and its lock, or that it never locked."""
    error = case["release_error_s"]
    release = ("no release" if error is None else
               f"DIV {abs(error) * 1e9:.2f} ns {'late' if error > 0 else 'early'}")
    if case["locked"]:
        return f"N = {case['n']}, {release}: lock at {case['time_s'] * 1e6:.3f} us"
    return f"N = {case['n']}, {release}: no lock within {case['stop_s'] * 1e6:g} us"


def cold_starts(workdir, params, image, corner, ratios, errors=RELEASE_ERRORS, jobs=1):
    """Every cold start of ratios and errors, jobs at a time; the probes first, then the cases in
    the order given, each in its own folder."""
    workdir = Path(workdir)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        probes = dict(zip(ratios, pool.map(lambda n: probe(workdir, params, n, image), ratios)))
        plan = [(n, target) for n in ratios for target in errors]
        futures = [pool.submit(cold_start, workdir, params, n, image, probes[n], target)
                   for n, target in plan]
        cases = []
        try:
            for count, future in enumerate(futures, 1):
                cases.append(future.result())
                corner_fit.stage(f"{corner}: cold start {count} of {len(plan)}, "
                                 + case_text(cases[-1]))
        except BaseException:
            # the bench has failed: the cases not yet started are not run
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return probes, cases


def cold_figures(probes, cases):
    """Worst lock time over every case and each ratio's own, with the cases that never locked.

    lock_time_us and a ratio's lock_time_n*_us are left out where a case never locked, so
    that no run's length stands for a lock time; cold_locked is then 0.
    """
    if not cases:
        raise ModelBenchError("no cold start was run")
    figures = {"cold_cases": len(cases),
               "cold_misses": sum(1 for case in cases if not case["locked"])}
    figures["cold_locked"] = int(figures["cold_misses"] == 0)
    if figures["cold_locked"]:
        figures["lock_time_us"] = max(case["time_s"] for case in cases) * 1e6
    for n in sorted({case["n"] for case in cases}):
        own = [case for case in cases if case["n"] == n]
        misses = [case for case in own if not case["locked"]]
        figures[f"cold_locked_n{n}"] = int(not misses)
        if not misses:
            worst = max(own, key=lambda case: case["time_s"])
            figures[f"lock_time_n{n}_us"] = worst["time_s"] * 1e6
            figures[f"lock_worst_release_n{n}_ps"] = worst["release_error_s"] * 1e12
        figures[f"release_n{n}_us"] = probes[n]["release_s"] * 1e6
        figures[f"precharge_error_n{n}_mv"] = probes[n]["precharge_error_v"] * 1e3
        figures[f"cold_band_n{n}"] = probes[n]["band"]
    figures["vctrl_min_v"] = min(case["vctrl_min"] for case in cases)
    figures["vctrl_max_v"] = max(case["vctrl_max"] for case in cases)
    return figures


# ---------------------------------------------------------------- band tracking

def crossings(time, values, level, rising):
    """Times at which a record crosses level in one direction; none is an empty array."""
    try:
        return measure.edge_times(time, values, level, rising=rising)
    except measure.MeasurementError as err:
        if "no rising crossing" in str(err) or "no falling crossing" in str(err):
            return numpy.zeros(0)
        raise


def track_figures(time, ref, div, vctrl, lock, pre, bits, vdd, tail=TRACK_TAIL):
    """LOCK drops, band steps, restarts, largest phase error and VCTRL's span from LOCK's first
    rise to the end of the record.

    bits holds the band's five records, most significant first. The code is read half a
    reference period after each REF rise, away from the logic's own edges, and a step counts
    once the new band has been held TRACK_SETTLED cycles in a row. The record must go
    on for tail after the first step, or a drop of LOCK after the step could be missed.
    """
    time = numpy.asarray(time, dtype=float)
    columns = [numpy.asarray(column, dtype=float) for column in (ref, div, vctrl, lock, pre,
                                                                   *bits)]
    if len(bits) != 5 or any(column.shape != time.shape for column in columns):
        raise ModelBenchError("track records missing or of unequal length")
    ref, div, vctrl, lock, pre = columns[:5]
    start = first_rise(time, lock, vdd / 2)
    if start is None:
        raise ModelBenchError("the loop never locked in the track run")
    drops = crossings(time, lock, vdd / 2, rising=False)
    restarts = crossings(time, pre, vdd / 2, rising=True)

    ref_edges = measure.edge_times(time, ref, vdd / 2)
    samples = ref_edges[ref_edges > start] + T_REF / 2
    samples = samples[samples <= time[-1]]
    if samples.size < 2:
        raise ModelBenchError("the track run ends at LOCK")
    codes = sum((numpy.interp(samples, time, column) > vdd / 2).astype(int) << (4 - k)
                for k, column in enumerate(columns[5:]))
    changes = numpy.flatnonzero(numpy.diff(codes))
    if changes.size and time[-1] - samples[changes[0] + 1] < tail:
        raise ModelBenchError("the track run ends before a lock window after the first band step")
    bounds = numpy.concatenate(([0], changes + 1, [codes.size]))
    settled = [codes[first] for first, end in zip(bounds[:-1], bounds[1:])
               if end - first >= TRACK_SETTLED]
    steps = sum(1 for before, after in zip(settled[:-1], settled[1:]) if before != after)

    # DIV edges are paired with REF edges in turn from the first one after LOCK, so that a
    # cycle slip reads as a full period instead of wrapping back inside half of one.
    div_edges = measure.edge_times(time, div, vdd / 2)
    div_edges = div_edges[div_edges > start]
    if div_edges.size < 2:
        raise ModelBenchError("no DIV edges after LOCK in the track run")
    first = int(numpy.argmin(numpy.abs(ref_edges - div_edges[0])))
    count = min(div_edges.size, ref_edges.size - first)
    errors = div_edges[:count] - ref_edges[first:first + count]
    after = time >= start
    return {"track_steps": steps,
            "track_band_start": int(codes[0]),
            "track_band_end": int(codes[-1]),
            "track_lock_drops": int(numpy.count_nonzero(drops > start)),
            "track_restarts": int(numpy.count_nonzero(restarts > start)),
            "track_phase_max_ps": float(numpy.max(numpy.abs(errors))) * 1e12,
            "track_vctrl_min_v": float(vctrl[after].min()),
            "track_vctrl_max_v": float(vctrl[after].max())}


def track_ramp(params, n, drift):
    """Ramp time over which the drift moves VCTRL at TRACK_SLEW_SHARE of the detector's slew."""
    band = loop_gain.search_band(params, n)
    _, slope = loop_gain.lock_point(params, n, band)
    currents = numpy.abs(numpy.asarray(params["pd_curve"][1], dtype=float))
    slew = float(currents.max()) / (params["c_zero"] * params["cvar"])
    swing = abs(drift) * n * F_REF / slope
    return max(TRACK_RAMP_MIN, swing / (TRACK_SLEW_SHARE * slew))


def track_run(workdir, params, image, corner, shift, lock_s, n=TRACK_N):
    """The cold start at n released with shift (release_shift), then from TRACK_DELAY after its
    LOCK (at lock_s) the ring
    drifts by the corner's TRACK_DRIFT over track_ramp while the logic tracks. The run ends
    TRACK_END after the first band step in lock, or that long after the ramp."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    link = workdir / image.name
    if link.resolve() != image.resolve():
        link.unlink(missing_ok=True)
        link.symlink_to(image.resolve())
    drift = TRACK_DRIFT.get(corner, TRACK_DRIFT["tt"])
    ramp = track_ramp(params, n, drift)
    track = {"drift": drift, "start": lock_s + TRACK_DELAY, "ramp": ramp}
    stop = track["start"] + ramp + TRACK_END
    deck = cold_deck(params, n, image, 0.0, stop, TRACK_TMAX, track=track, shift=shift)
    spicerun.run(deck, workdir, name="track", osdi=loop_model.compile_models(),
                 allowed=("pause requested",))
    time, *columns = spicerun.read_table(workdir / "track.txt", 10)
    found = track_figures(time, *columns[:5], columns[5:], params["vdd"])
    found["track_drift_pct"] = 100 * drift
    found["track_ramp_us"] = ramp * 1e6
    return found


# ---------------------------------------------------------------- step check

def step_check(workdir, params, corner, n=STEP_N):
    """Gap between the ngspice model and the per-cycle prediction for a 50 ps step (% of it)."""
    band = loop_gain.search_band(params, n)
    vctrl, kvco = loop_gain.lock_point(params, n, band)
    coefficients = numpy.polynomial.polynomial.polyfit(
        numpy.linspace(vctrl - 0.1, vctrl + 0.1, 21),
        [corner_fit.band_frequency(params, band, v) for v in numpy.linspace(vctrl - 0.1,
                                                                           vctrl + 0.1, 21)], 3)
    times, errors, _ = loop_model.step_response(
        workdir, corner, vco=tuple(coefficients), f_max=2 * n * F_REF, fitted=params, n=n,
        t_start=STEP, t_ref0=1e-9, tstop=1e-9 + STEP_CYCLES * T_REF, vctrl0=vctrl,
        vdd=params["vdd"], rvar=params["rvar"], cvar=params["cvar"])
    predicted = loop_gain.step_prediction(dict(params, k_push=0.0), n, kvco, STEP, errors.size)
    return 100 * float(numpy.max(numpy.abs(errors - predicted))) / STEP


# ---------------------------------------------------------------- figures

def model_figures(header, netlist, workdir, corner, params=None, jobs=1):
    """The model bench's figures at one corner; every one comes from the fitted model.

    lock_time_us is the worst cold start over N = 16 to 24 (16, 20 and 24 at doubled ring
    loads), each released with DIV early and late by every error of RELEASE_ERRORS, bw_min_mhz,
    bw_max_mhz and pm_min_deg come from the open-loop gain over N = 16 to 24 at the band each
    locks in, and vctrl_min_v and vctrl_max_v span VCTRL from the release to the end of every
    cold start. params is a fit_corner dict; without it the blocks are measured here first.
    """
    workdir = Path(workdir)
    wring = corner_fit.header_params(header).get("wring", 1.0)
    if params is None:
        params = corner_fit.fit_corner(header, netlist, workdir / "fit", corner)
        corner_fit.save(params, workdir / "fit" / "params.json")
    params = dict(params)
    params["f_min"], params["f_max"] = oscillator_limits(params)
    figures = {}

    corner_fit.stage(f"{corner}: open-loop gain over N")
    rows = loop_gain.sweep(params)
    figures["bw_min_mhz"] = min(row["bw"] for row in rows) / 1e6
    figures["bw_max_mhz"] = max(row["bw"] for row in rows) / 1e6
    figures["pm_min_deg"] = min(row["pm"] for row in rows)
    for row in rows:
        figures[f"bw_n{row['n']}_mhz"] = row["bw"] / 1e6
        figures[f"pm_n{row['n']}_deg"] = row["pm"]
        figures[f"band_n{row['n']}"] = row["band"]
        figures[f"vctrl_lock_n{row['n']}_v"] = row["vctrl"]

    corner_fit.stage(f"{corner}: step check")
    figures["step_check_gap_pct"] = step_check(workdir / "step", params, corner)

    image = compile_logic(workdir / "logic")
    ratios = COLD_RATIOS if wring == 1 else COLD_RATIOS_2X
    contiguous = list(ratios) == list(range(ratios[0], ratios[-1] + 1))
    listed = (f"{ratios[0]} to {ratios[-1]}" if contiguous
              else ", ".join(str(n) for n in ratios[:-1]) + f" and {ratios[-1]}")
    corner_fit.stage(f"{corner}: {len(ratios) * len(RELEASE_ERRORS)} cold starts at N = {listed}, "
                     f"{jobs} at a time")
    probes, cases = cold_starts(workdir / "cold", params, image, corner, ratios, jobs=jobs)
    figures.update(cold_figures(probes, cases))

    corner_fit.stage(f"{corner}: band tracking over a temperature ramp")
    start = [case for case in cases
             if case["n"] == TRACK_N and case["asked_s"] == max(RELEASE_ERRORS)][0]
    if not start["locked"]:
        raise ModelBenchError(f"no band tracking run: the cold start at N = {TRACK_N} "
                              "did not lock")
    figures.update(track_run(workdir / "track", params, image, corner, start["shift"],
                             start["lock_s"]))
    figures.update(corner_fit.summary(params))
    corner_fit.stage(f"{corner}: done")
    return figures


def default_jobs():
    """Cold starts run at a time: MODEL_JOBS, or one.

    The sign-off already runs a bench on every core, and more threads than cores there starved
    the loop bench past its time-out, so the bench runs its cases one at a time unless told.
    """
    text = os.environ.get("MODEL_JOBS")
    if text is None:
        return 1
    if not text.isdigit() or int(text) < 1:
        raise ModelBenchError(f"MODEL_JOBS={text!r} is not a positive count")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spicerun.corner_from_env())
    parser.add_argument("--workdir")
    parser.add_argument("--jobs", type=int, help="cold starts run at a time")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or spicerun.default_workdir("model", args.corner))
    header = spicerun.header_for(args.corner)
    netlist = spicerun.cell_netlist(ALL_CELLS)
    try:
        figures = model_figures(header, netlist, workdir, args.corner,
                                jobs=args.jobs or default_jobs())
    except (spicerun.SimulationError, measure.MeasurementError, fit.FitError,
            loop_gain.LoopError, ModelBenchError, OSError, KeyError, ValueError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
