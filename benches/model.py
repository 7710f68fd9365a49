#!/usr/bin/env python3
"""Model bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import modelfit  # noqa: E402
import rxmeasure  # noqa: E402

TOP = ROOT / "spice" / "lvds_rx.spice"
LINE = ROOT / "benches" / "line10cm.sp"
PATTERN = ROOT / "benches" / "prbs7_link.par"
LEAD_BITS = 8
MODEL = ROOT / "model" / "lvds_rx_model.sv"
REPLAY = ROOT / "model" / "tb_replay.sv"
MINUTES = 10

UI = 1 / 600e6
T0 = 2e-9
EDGE = 150e-12
SETTLE = 2.5e-9
STEPPED_SETTLE = 12e-9
TAIL_BITS = {modelfit.SIMPLE_GAPS: 2, modelfit.MEMORY_GAPS: 3}
COMMON_MODES = (0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.35, 1.45)
DRIVES_MV = (100, 200, 400)
SUPPLY_STEP_MV = -50
# a link edge comes on average half the 10 ns ripple half-period after a supply change
SUPPLY_LEAD = 5e-9
SUPPLY_HOLD = 1.5e-9
RAIL_STEP_AT = 1e-6
CHECK_MODES = (0.25, 0.85, 1.45)
SEEDS = (11, 12, 13)

FAILED = re.compile(
    r"^[ \t]*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
    r"could not find a valid modelname|unable to open|no such vector|"
    r"is not a valid .* line|undefined parameter|too (few|many) parameters|"
    r"unknown subckt|interrupted due to|measurement .* failed",
    re.IGNORECASE)

HEAD = """\
.include "{header}"
.include "{netlist}"
.include "{line}"
.include "{top}"
"""

# receiver over the line, fed by two 50 ohm sources
LINK = """\
BTXP txp_s 0 V=v(cm)+{{amp}}*v(bit)
BTXN txn_s 0 V=v(cm)-{{amp}}*v(bit)
RSP txp_s txp 50
RSN txn_s txn 50
XLP txp RXP 0 line10cm
XLN txn RXN 0 line10cm
IREF 0 IBIAS 20u
XDUT RXP RXN IBIAS EN OUT VDDP 0 lvds_rx
COUT OUT 0 20f
VFF vff 0 {{vdd}}
XFF 0 OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1
.options method=gear chgtol=1e-17
"""

# source amplitude from the DC pin VID, as in link
AMPLITUDE = """\
op
let vid_dc = abs(v(rxp) - v(rxn))
let amp_new = {amp} * {vid} / vid_dc
alterparam amp = $&amp_new
reset
"""

FIT = """\
* model fit: {vid_mv} mV at the pins, common mode in steps, supply {step_mv} mV off{stepped}
{head}
.param amp={amp}
VBIT bit 0 PWL({bit})
VCMS cm 0 PWL({cm})
VSUP VDDP 0 {supply}
VEN EN 0 {{vdd}}
{link}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{amplitude}
tran 2p {stop} 0 10p
let vid = v(rxp) - v(rxn)
let out = v(out)
let vdd = v(vddp)
wrdata {name}.dat vid out vdd
.endc
.end
"""

CHECK = """\
* model check: PRBS7 over the line at {vcm} V with the supply ripple
{head}
.param amp=0.4
.param ripple=0.1 tripple=20n tedge=1n
VBIT bit 0 PWL({bit})
VCMS cm 0 {vcm}
VSUP vsup 0 PULSE({{vdd-ripple/2}} {{vdd+ripple/2}} 0 {{tedge}} {{tedge}} {{tripple/2-tedge}} {{tripple}})
RSUP vsup vsr 1
VSENSE vsr VDDP 0
VEN EN 0 {{vdd}}
{link}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{amplitude}
tran 2p {stop} 0 10p
let rxp = v(rxp)
let rxn = v(rxn)
let vdd = v(vddp)
let out = v(out)
wrdata {name}.dat rxp rxn vdd out
.endc
.end
"""

STEP = """\
* model line step: one 200 mV edge over the line into the receiver
{head}
.param amp=0.4
VBIT bit 0 PWL(0 -0.5 {start} -0.5 {end} 0.5)
VCMS cm 0 0.85
VSUP VDDP 0 {{vdd}}
VEN EN 0 {{vdd}}
{link}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{amplitude}
tran 5p {stop} 0 10p
let vid = v(rxp) - v(rxn)
wrdata line_step.dat vid
.endc
.end
"""

WAKE = """\
* model wake: EN rises with a static input of +200 mV, later the supply steps
{head}
VRXP RXP 0 0.95
VRXN RXN 0 0.75
VSUP VDDP 0 PWL(0 {vdd} {rail_at} {vdd} {rail_end} {rail_low})
VEN EN 0 PWL(0 0 {start} 0 {end} {vdd})
IREF 0 IBIAS 20u
XDUT RXP RXN IBIAS EN OUT VDDP 0 lvds_rx
COUT OUT 0 20f
.options method=gear
.control
set num_threads=1
tran 1n {stop} 0 2n
let half = v(vddp)[0] / 2
meas tran ten when v(en)=$&half rise=1
meas tran tout when v(out)=$&half rise=1
let wake_ns = (tout - ten) * 1e9
echo "wake $&wake_ns"
meas tran rail_before find v(xdut.vddl) at={rail_before}
meas tran rail_after find v(xdut.vddl) at={rail_after}
let rail_mark = rail_before + (1 - exp(-1)) * (rail_after - rail_before)
meas tran trail when v(xdut.vddl)=$&rail_mark fall=1 td={rail_at}
let rail_tau_ns = (trail - {rail_at}) * 1e9
echo "rail_tau $&rail_tau_ns"
.endc
.end
"""

# The crossing is found in 20 mV steps and then on the 4 mV and 0.4 mV grids of
# full sweeps, but only around the step that holds it, because a DC point can
# need gmin stepping (every one at tt and ff_cold). The points kept give the
# same crossings as the full sweeps. The 20 mV sweep starts a step below
# -100 mV since a crossing in the first step of a sweep is not measured.
# A sample whose output does not cross between -100 and +100 mV is swept
# again over 600 mV on the same grid, so that a broken receiver still gets its
# table. The ends of the sweep are compared first because a failed meas ends
# the run with an error.
OFFSET = """\
* model offset: input offset at the link common modes{sample}
{head}
VDIF vd 0 0
VCMS cm 0 {first}
BRXP RXP 0 V=v(cm)+v(vd)/2
BRXN RXN 0 V=v(cm)-v(vd)/2
VSUP VDDP 0 {{vdd}}
IREF 0 IBIAS 20u
VEN EN 0 {{vdd}}
XDUT RXP RXN IBIAS EN OUT VDDP 0 lvds_rx
COUT OUT 0 20f
.control
set num_threads=1
foreach vcm {modes}
  alter VCMS dc = $vcm
  set edge = 100m
  dc VDIF -120m 100m 20m
  let half = v(vddp)[0] / 2
  let count = length(v(out))
  let sides = (v(out)[1] - half) * (v(out)[count - 1] - half)
  if sides > 0
    set edge = 600m
    dc VDIF -620m 600m 20m
    let half = v(vddp)[0] / 2
    let count = length(v(out))
    let sides = (v(out)[1] - half) * (v(out)[count - 1] - half)
  end
  if sides > 0
    echo "offset $vcm none"
  else
    meas dc span find v(vd) when v(out)=$&half cross=1
    let low = -120m + 20m * floor((span + 120m) / 20m) - 4m
    let high = low + 28m
    if low < -$edge
      let low = -$edge
    end
    if high > $edge
      let high = $edge
    end
    dc VDIF $&low $&high 4m
    let half = v(vddp)[0] / 2
    meas dc coarse find v(vd) when v(out)=$&half cross=1
    let step_low = -100m + 4m * floor((coarse + 100m) / 4m)
    let index_low = floor((step_low - 0.8m - coarse + 4m) / 0.4m)
    let index_high = ceil((step_low + 4.8m - coarse + 4m) / 0.4m)
    if index_low < 0
      let index_low = 0
    end
    if index_high > 20
      let index_high = 20
    end
    let low = coarse - 4m + index_low * 0.4m
    let high = coarse - 4m + index_high * 0.4m
    dc VDIF $&low $&high 0.4m
    let half = v(vddp)[0] / 2
    meas dc fine find v(vd) when v(out)=$&half cross=1
    let offset_mv = fine * 1000
    echo "offset $vcm $&offset_mv"
  end
end
.endc
.end
"""


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set")
        values[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise BenchError(f"{key} names {values[key]}, which is not a file")
    if not Path(values["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR names {values['SIGNOFF_DIR']}, which is not a folder")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    return values


def header_vdd(header):
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(),
                       re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the header sets vdd {len(found)} times, expected once")
    return float(found[0])


def mismatch_header(header, folder, seed):
    """A copy of the header with mismatch on and a fixed seed."""
    text = Path(header).read_text()
    text, switched = re.subn(r"(\.param\s+MC_MM_SWITCH\s*=\s*)0\b", r"\g<1>1", text,
                             flags=re.IGNORECASE)
    if switched != 1:
        raise BenchError("the header has no '.param MC_MM_SWITCH=0' to turn mismatch on")
    text = re.sub(r"^\.option\s+seed\s*=.*$", "", text, flags=re.IGNORECASE | re.MULTILINE)
    path = (folder / f"header_seed{seed}.spice").resolve()
    path.write_text(f".option seed={seed}\n" + text)
    return path


# Stimulus

def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def segment(gaps, settle=SETTLE):
    return settle + (sum(gaps[1:]) + TAIL_BITS[gaps]) * UI


def fit_stimulus(gaps, settle=SETTLE):
    """Bit and common-mode sources of a fit run: the edges of gaps at each common mode."""
    length = segment(gaps, settle)
    bit = [(0.0, -0.5)]
    cm = [(0.0, COMMON_MODES[0])]
    for index, vcm in enumerate(COMMON_MODES):
        start = T0 + index * length
        if index:
            cm += [(start, COMMON_MODES[index - 1]), (start + settle / 2, vcm)]
        level = -0.5
        centre = start + settle
        for position, bits in enumerate(gaps):
            if position:
                centre += bits * UI
            bit += [(centre - EDGE / 2, level), (centre + EDGE / 2, -level)]
            level = -level
    return pwl(bit), pwl(cm)


# Simulation

def simulate(folder, name, text, minutes=MINUTES):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    failed = [line.strip() for line in output.splitlines() if FAILED.search(line)]
    if failed:
        raise BenchError(f"{deck.name}: ngspice failed ({failed[0][:160]}), see {name}.log")
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit code {done.returncode}, see {name}.log")
    return output


def echoed(output, key, name):
    lines = [line.split()[1:] for line in output.splitlines() if line.startswith(f"{key} ")]
    if len(lines) != 1 or len(lines[0]) != 1:
        raise BenchError(f"{name}: expected one line '{key} VALUE', found {len(lines)}")
    return rxmeasure.parse_number(lines[0][0], name)


def stepped_supply(gaps, vdd, step_mv):
    """Supply at the step from a lead before the first edge of each common mode
    to a hold after its last, and at the opposite step between, so that the rail
    stays near vdd while the edges see the step."""
    length = segment(gaps, STEPPED_SETTLE)
    at_step = vdd + step_mv * 1e-3
    between = vdd - step_mv * 1e-3
    points = [(0.0, between)]
    for index in range(len(COMMON_MODES)):
        first = T0 + index * length + STEPPED_SETTLE
        last = first + sum(gaps[1:]) * UI
        points += [(first - SUPPLY_LEAD, between), (first - SUPPLY_LEAD + EDGE, at_step),
                   (last + SUPPLY_HOLD, at_step), (last + SUPPLY_HOLD + EDGE, between)]
    return f"PWL({pwl(points)})"


def fit_name(vid_mv, step_mv, gaps, stepped=False):
    kind = "memory" if gaps == modelfit.MEMORY_GAPS else "fit"
    return (f"{kind}_{vid_mv}mv" + (f"_{abs(step_mv)}mv_low" if step_mv < 0 else "")
            + ("_stepped" if stepped else ""))


def run_fit(folder, head, offsets, vid_mv, step_mv, gaps, vdd=None):
    """One fit run; with vdd given, the supply steps only around the edges."""
    settle = SETTLE if vdd is None else STEPPED_SETTLE
    bit, cm = fit_stimulus(gaps, settle)
    length = segment(gaps, settle)
    stop = T0 + len(COMMON_MODES) * length + 1e-9
    name = fit_name(vid_mv, step_mv, gaps, vdd is not None)
    if vdd is None:
        supply = f"{{vdd+{step_mv * 1e-3}}}"
    else:
        supply = stepped_supply(gaps, vdd, step_mv)
    amp = 2 * vid_mv * 1e-3
    log(f"running {name}")
    simulate(folder, name, FIT.format(
        vid_mv=vid_mv, step_mv=step_mv, head=head, amp=amp, bit=bit, cm=cm, supply=supply,
        stepped="" if vdd is None else ", only around the edges", link=LINK.format(),
        amplitude=AMPLITUDE.format(amp=amp, vid=vid_mv * 1e-3), stop=f"{stop:.6e}", name=name))
    (folder / f"{name}.par").write_text(
        f"t0 {T0:.6e}\nsegment {length:.6e}\nsettle {settle:.6e}\nrun {UI:.6e}\n"
        + "".join(f"vcm {vcm}\n" for vcm in COMMON_MODES))
    return modelfit.step_edges(folder, name, len(gaps), offsets)


def run_fits(folder, head, offsets, vdd, rail_tau):
    """Settled points at each drive, the memory, and the supply sensitivity with its rail part."""
    simple = modelfit.SIMPLE_GAPS
    nominal, memory = modelfit.memory_points(
        run_fit(folder, head, offsets, 200, 0, modelfit.MEMORY_GAPS), UI)
    levels = []
    for vid_mv in DRIVES_MV:
        if vid_mv == 200:
            levels.append(nominal)
            continue
        points = modelfit.simple_points(run_fit(folder, head, offsets, vid_mv, 0, simple))
        levels.append(modelfit.settle_falls(points, memory))
    held = modelfit.simple_points(run_fit(folder, head, offsets, 200, SUPPLY_STEP_MV, simple))
    sens_rise, sens_fall = modelfit.sensitivity(nominal, modelfit.settle_falls(held, memory),
                                                SUPPLY_STEP_MV)

    # Edges that see the step before the rail follows it
    edges = run_fit(folder, head, offsets, 200, SUPPLY_STEP_MV, simple, vdd)
    direct, rail = modelfit.supply_at_edges(folder, fit_name(200, SUPPLY_STEP_MV, simple, True),
                                            edges, rail_tau, vdd)
    rail_rise, rail_fall = modelfit.rail_sensitivity(held, modelfit.simple_points(edges),
                                                     SUPPLY_STEP_MV, direct, rail)
    return levels, memory, (sens_rise, sens_fall), (rail_rise, rail_fall)


def run_step(folder, head):
    start = T0 - EDGE / 2
    log("running line_step")
    simulate(folder, "line_step", STEP.format(
        head=head, start=f"{start:.6e}", end=f"{start + EDGE:.6e}", link=LINK.format(),
        amplitude=AMPLITUDE.format(amp=0.4, vid=0.2), stop=f"{T0 + 20e-9:.6e}"))
    table = rxmeasure.read_data(folder / "line_step.dat")
    time = table.time()
    vid = table.column("vid")
    before = vid[time < T0 - EDGE]
    if before.size == 0:
        raise BenchError("line_step: no data before the edge")
    low = float(np.mean(before))
    high = float(vid[-1])
    if high - low < 0.1:
        raise BenchError(f"line_step: the pins moved by {high - low:.3g} V, expected about 0.4 V")
    grid = np.arange(0.0, time[-1] - T0, 5e-12)
    step = (np.interp(grid + T0, time, vid) - low) / (high - low)
    lines = "".join(f"{t:.6e} {value:.6g}\n" for t, value in zip(grid, step))
    (folder / "line_step.txt").write_text("# pin response to a unit differential step at the sources\n" + lines)


def run_wake(folder, head, vdd):
    """Wake time, and the time constant of the rail from a later supply step."""
    log("running wake")
    output = simulate(folder, "wake", WAKE.format(
        head=head, start="10n", end="11n", stop="1.5u", vdd=vdd, rail_before=f"{RAIL_STEP_AT - 1e-9:.6e}",
        rail_after="1.49u",
        rail_at=f"{RAIL_STEP_AT:.6e}", rail_end=f"{RAIL_STEP_AT + EDGE:.6e}",
        rail_low=f"{vdd + SUPPLY_STEP_MV * 1e-3:.6g}"))
    wake_ns = echoed(output, "wake", "wake")
    rail_tau_ns = echoed(output, "rail_tau", "wake")
    if not 0 < rail_tau_ns < 200:
        raise BenchError(f"wake: rail time constant {rail_tau_ns:g} ns is out of range")
    return wake_ns, rail_tau_ns


def measure_offsets(folder, name, head, sample=""):
    log(f"running {name}")
    output = simulate(folder, name, OFFSET.format(
        sample=sample, head=head, first=CHECK_MODES[0],
        modes=" ".join(str(vcm) for vcm in CHECK_MODES)))
    return modelfit.read_offsets(output, CHECK_MODES, name)


def run_offsets(folder, netlist, header):
    head = HEAD.format(header=header, netlist=netlist, line=LINE, top=TOP)
    nominal = measure_offsets(folder, "offset", head)
    samples = []
    for seed in SEEDS:
        head = HEAD.format(header=mismatch_header(header, folder, seed), netlist=netlist,
                           line=LINE, top=TOP)
        samples.append(measure_offsets(folder, f"offset_seed{seed}", head,
                                       f", mismatch seed {seed}"))

    # Spread the link common modes over the table
    sigma = np.std(np.array(samples), axis=0, ddof=1)
    return (np.interp(COMMON_MODES, CHECK_MODES, nominal),
            np.interp(COMMON_MODES, CHECK_MODES, sigma))


def check_stimulus():
    """One PRBS7 period of the link pattern after the last bits of the period before."""
    par = rxmeasure.read_par(PATTERN)
    bits = par.bits(par.count("nbits"))
    stream = np.concatenate((bits[-LEAD_BITS:], bits))
    levels = np.where(stream, 0.5, -0.5)
    points = [(0.0, levels[0])]
    for index in range(1, levels.size):
        if levels[index] != levels[index - 1]:
            centre = T0 + index * UI
            points += [(centre - EDGE / 2, levels[index - 1]), (centre + EDGE / 2, levels[index])]
    return pwl(points), bits.size


def run_checks(folder, head, table):
    bit, nbits = check_stimulus()
    start = T0 + LEAD_BITS * UI
    stop = start + nbits * UI
    compile_model(folder)
    pairs = []
    for vcm in CHECK_MODES:
        name = f"check_{vcm:.2f}"
        log(f"running {name}")
        simulate(folder, name, CHECK.format(
            vcm=vcm, head=head, bit=bit, link=LINK.format(),
            amplitude=AMPLITUDE.format(amp=0.4, vid=0.2),
            stop=f"{stop + 2 * UI + 1e-9:.6e}", name=name))
        replay(folder, name, table)
        transistor, model = modelfit.compare(folder, name, start, stop, UI)
        log(f"{name}: transistors rise {transistor[0] * 1e12:.1f} ps fall {transistor[1] * 1e12:.1f} ps, "
            f"model rise {model[0] * 1e12:.1f} ps fall {model[1] * 1e12:.1f} ps")
        pairs.append((transistor, model))
    return pairs


# Model runs

def compile_model(folder):
    for source in (MODEL, REPLAY):
        if not source.is_file():
            raise BenchError(f"{source.relative_to(ROOT)} is missing")
    done = subprocess.run(["iverilog", "-g2012", "-o", "replay.vvp", str(MODEL), str(REPLAY)],
                          cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed, see iverilog.log: {(done.stdout + done.stderr)[:200]}")


def replay(folder, name, table):
    data = rxmeasure.read_data(folder / f"{name}.dat")
    time = data.time()
    columns = [data.column(key) for key in ("rxp", "rxn", "vdd")]
    lines = "".join(f"{t:.9e} {p:.6f} {n:.6f} {v:.6f}\n" for t, p, n, v in zip(time, *columns))
    (folder / f"{name}.pins").write_text("# t_s vp vn vdd\n" + lines)
    done = subprocess.run(["vvp", "-n", "replay.vvp", f"+table={table}", f"+pins={name}.pins",
                           f"+edges={name}.edges"], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    (folder / f"{name}.vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", done.stdout + done.stderr):
        raise BenchError(f"{name}: the model run failed, see {name}.vvp.log")


def main():
    try:
        values = environment()
        folder = Path(values["SIGNOFF_DIR"])
        header = values["SIGNOFF_HEADER"]
        netlist = values["SIGNOFF_NETLIST"]
        corner = values["SIGNOFF_CORNER"]
        vdd = header_vdd(header)
        head = HEAD.format(header=header, netlist=netlist, line=LINE, top=TOP)

        # Fit the table from block runs
        offset, sigma = run_offsets(folder, netlist, header)
        wake_ns, rail_tau_ns = run_wake(folder, head, vdd)
        levels, memory, sens, rail = run_fits(folder, head, offset, vdd, rail_tau_ns * 1e-9)
        run_step(folder, head)
        table = folder / "model_table.txt"
        table.write_text(modelfit.table_text(corner, vdd, wake_ns, levels, *sens,
                                             offset, sigma, memory, rail_tau_ns, *rail))
        log(f"wrote {table.name}")

        # Check the model against runs not used for the fit
        pairs = run_checks(folder, head, table.name)
        error = modelfit.delay_error(pairs)
        worst = modelfit.worst_delay(levels[DRIVES_MV.index(200)])
    except (BenchError, rxmeasure.MeasureError, OSError) as error:
        log(f"FAIL {error}")
        return 1

    print(f"delay_error_ps = {error:.6g}", flush=True)
    print(f"model_tpd_ps = {worst:.6g}", flush=True)
    print(f"offset_sigma_mv = {float(np.max(sigma)):.6g}", flush=True)
    print(f"wake_ns = {wake_ns:.6g}", flush=True)
    log("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
