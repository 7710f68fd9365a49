#!/usr/bin/env python3
"""Loop gain bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import rxmeasure  # noqa: E402

TOP = ROOT / "spice" / "lvds_rx.spice"
MACRO = "lvds_rx"
PORT = "loop_gate"
INDUCTOR = "1G"
MINUTES = 4
# the pin differential may differ from its target by this much, in mV
PIN_TOLERANCE_MV = 0.5

# name, cell and sense net of each loop, broken at the gates on that net
LOOPS = (
    ("cmfb", "rx_preamp", "CMS"),
    ("selfbias", "rx_stage2", "VB"),
)

FAILED = re.compile(
    r"^[ \t]*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
    r"could not find a valid modelname|unable to open|no such vector|"
    r"is not a valid .* line|undefined parameter|too (few|many) parameters|"
    r"unknown subckt|interrupted due to",
    re.IGNORECASE)

DECK = """\
* stability: {loop} loop of {cell}, broken at the gates on {net}
.include "{header}"
.include "{cells}"
.include "{top}"

* supply, reference and enable
VSUP VDDP 0 {{vdd}}
IREF 0 IBIAS 20u
VEN EN 0 {{vdd}}

* line inputs at vcm through 50 ohm, {vid_mv:g} mV at the pins
VCM cm 0 {{vcm}}
{drive}

XDUT RXP RXN IBIAS EN OUT VDDP 0 {port} {macro}

* load: 20 fF of wire and one flip-flop D pin, clock held low
COUT OUT 0 20f
VFF vff 0 {{vdd}}
XFF 0 OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

* AC drive of the broken gates
VDRIVE drive 0 DC 0 AC 1
CDRIVE drive {port} 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{pins}
let sense_dc = v({sense})
let gate_dc = v({port})
echo "{loop}: sense {sense} at $&sense_dc V, gates at $&gate_dc V"
ac dec 40 10k 100G
let sense_re = real(v({sense}))
let sense_im = imag(v({sense}))
let gate_re = real(v({port}))
let gate_im = imag(v({port}))
wrdata {data} sense_re sense_im gate_re gate_im
.endc
.end
"""


class BenchError(Exception):
    pass


def log(message):
    print(f"stability: {message}", file=sys.stderr, flush=True)


# Netlist lines

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def fields(line):
    tokens = line.split()
    if not tokens or tokens[0].startswith(("*", ".")):
        return None
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            break
        plain.append(token)
    return tokens[0], plain


def is_mosfet(line):
    parsed = fields(line)
    if parsed is None:
        return False
    name, plain = parsed
    kind = name[0].lower()
    if kind == "m":
        return len(plain) >= 5
    if kind == "x" and plain and re.search(r"fet|mos", plain[-1], re.IGNORECASE):
        if len(plain) != 5:
            raise BenchError(f"device {name} ({plain[-1]}) has {len(plain) - 1} terminals, expected 4")
        return True
    return False


def find_subckt(lines, cell):
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt"
              and len(line.split()) > 1 and line.split()[1].lower() == cell.lower()]
    if not starts:
        raise BenchError(f"subcircuit {cell} not found in the netlist")
    if len(starts) > 1:
        raise BenchError(f"subcircuit {cell} is defined {len(starts)} times")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        word = lines[index].split()[:1]
        if not word:
            continue
        if word[0].lower() == ".subckt":
            raise BenchError(f"subcircuit {cell} holds another subcircuit")
        if word[0].lower() == ".ends":
            return start, index
    raise BenchError(f"subcircuit {cell} has no .ends")


def names_in(lines):
    used = set()
    for line in lines:
        for token in line.split():
            used.add(token.split("=")[0].lower())
    return used


# Differential at the pins

def vid_from(environ):
    text = environ.get("SIGNOFF_VID_MV")
    if text is None:
        return 0.0
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VID_MV is '{text}', not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"SIGNOFF_VID_MV is '{text}', not a finite number")
    return value


def pin_drive(vid_mv):
    """Sources at vcm +- half of the source differential, and the control lines
    that rescale them from an operating point so that the pins see vid_mv."""
    vid = vid_mv * 1e-3
    # the source sees the on-chip termination in series with its own 100 ohm
    half = vid
    sources = "\n".join((f"VHALFP sp cm DC {half:.6g}", f"VHALFN cm sn DC {half:.6g}",
                          "RSP sp RXP 50", "RSN sn RXN 50"))
    lines = []
    if vid_mv != 0:
        lines += [f"let half_new = {half:.6g} * {vid:.6g} / (v(rxp) - v(rxn))",
                  "alter VHALFP dc = $&half_new",
                  "alter VHALFN dc = $&half_new",
                  "op"]
    lines += ["let vid_pin_mv = (v(rxp) - v(rxn)) * 1000",
              'echo "pins: vid $&vid_pin_mv mV"']
    return sources, "\n".join(lines)


def pin_vid(output, vid_mv, name):
    found = [line.split() for line in output.splitlines() if line.startswith("pins: vid ")]
    if len(found) != 1 or len(found[0]) != 4 or found[0][3] != "mV":
        raise BenchError(f"{name}: expected one line 'pins: vid VALUE mV', found {len(found)}")
    try:
        value = float(found[0][2])
    except ValueError:
        raise BenchError(f"{name}: pin differential '{found[0][2]}' is not a number") from None
    if not math.isfinite(value) or abs(value - vid_mv) > PIN_TOLERANCE_MV:
        raise BenchError(f"{name}: {value:g} mV at the pins, expected {vid_mv:g} mV")
    return value


# Loop break

def break_cell(text, cell, net, port=PORT):
    lines = logical_lines(text)
    start, end = find_subckt(lines, cell)
    body = lines[start + 1:end]
    used = names_in(lines[start:end])
    if port.lower() in used:
        raise BenchError(f"node {port} is already used in {cell}")

    # Move every gate on the sense net to the new port
    moved = []
    for offset, line in enumerate(body):
        if not is_mosfet(line):
            continue
        tokens = line.split()
        if tokens[2].lower() != net.lower():
            continue
        moved.append(tokens[:])
        tokens[2] = port
        body[offset] = " ".join(tokens)
    if not moved:
        raise BenchError(f"no MOSFET gate of {cell} is on net {net}")

    # Load the sense net with a replica of every moved device. Its drain, source
    # and bulk follow the original nets through unity-gain sources, so the net
    # sees the same gate charge, Miller part included, and the replica's
    # current stays out of the circuit.
    copies = {}
    extra = [f"* loop break at the gates on {net}", f"Lloop_break {net} {port} {INDUCTOR}"]
    for tokens in moved:
        for position in (1, 3, 4):
            node = tokens[position].lower()
            if node not in copies:
                copies[node] = f"loop_copy{len(copies) + 1}"
                extra.append(f"E{copies[node]} {copies[node]} 0 {tokens[position]} 0 1")
    for tokens in moved:
        replica = [f"{tokens[0]}_replica", copies[tokens[1].lower()], net,
                   copies[tokens[3].lower()], copies[tokens[4].lower()]] + tokens[5:]
        extra.append(" ".join(replica))
    clash = {name.lower() for name in copies.values()} | {"lloop_break"}
    clash |= {f"{tokens[0]}_replica".lower() for tokens in moved}
    if clash & used:
        raise BenchError(f"names of the loop break already used in {cell}: {' '.join(sorted(clash & used))}")

    header = lines[start] + f" {port}"
    result = lines[:start] + [header] + body + extra + lines[end:]
    names = [tokens[0] for tokens in moved]
    return "\n".join(result) + "\n", names


def break_top(text, cell, port=PORT, macro=MACRO):
    lines = logical_lines(text)
    start, end = find_subckt(lines, macro)
    if port.lower() in names_in(lines[start:end]):
        raise BenchError(f"node {port} is already used in {macro}")
    instances = []
    for index in range(start + 1, end):
        parsed = fields(lines[index])
        if parsed is None or parsed[0][0].lower() != "x" or not parsed[1]:
            continue
        if parsed[1][-1].lower() == cell.lower():
            instances.append(index)
    if len(instances) != 1:
        raise BenchError(f"{macro} has {len(instances)} instances of {cell}, expected one")
    index = instances[0]
    tokens = lines[index].split()
    tokens.insert(len(fields(lines[index])[1]), port)
    lines[index] = " ".join(tokens)
    lines[start] += f" {port}"
    return "\n".join(lines) + "\n", tokens[0]


# Simulation

def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set")
        values[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[key].is_file():
            raise BenchError(f"{key} names {values[key]}, which is not a file")
    if not values["SIGNOFF_DIR"].is_dir():
        raise BenchError(f"SIGNOFF_DIR names {values['SIGNOFF_DIR']}, which is not a folder")
    if not re.search(r"^\.param\s+vcm\s*=", values["SIGNOFF_HEADER"].read_text(), re.IGNORECASE | re.MULTILINE):
        raise BenchError("the header sets no vcm")
    return values


def write_loop(folder, header, netlist, loop, cell, net, vid_mv=0.0):
    cells_text, moved = break_cell(netlist, cell, net)
    top_text, instance = break_top(TOP.read_text(), cell)
    log(f"{loop}: gates of {' '.join(moved)} in {cell} moved off {net}")
    cells = folder / f"stability_{loop}.cells.spice"
    top = folder / f"stability_{loop}.top.spice"
    deck = folder / f"stability_{loop}.sp"
    cells.write_text(cells_text)
    top.write_text(top_text)
    sense = f"xdut.{instance}.{net}".lower()
    drive, pins = pin_drive(vid_mv)
    deck.write_text(DECK.format(loop=loop, cell=cell, net=net, header=header, cells=cells,
                                top=top, port=PORT, macro=MACRO, sense=sense, vid_mv=vid_mv,
                                drive=drive, pins=pins, data=f"stability_{loop}.dat"))
    return deck


def simulate(deck, loop, vid_mv=0.0):
    log_path = deck.with_suffix(".log")
    data = deck.with_suffix(".dat")
    if data.exists():
        data.unlink()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                              capture_output=True, text=True, timeout=60 * MINUTES)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {MINUTES} minutes") from None

    # Check the log before the data
    output = done.stdout + done.stderr
    log_path.write_text(output)
    failed = [line.strip() for line in output.splitlines() if FAILED.search(line)]
    if failed:
        raise BenchError(f"{deck.name}: ngspice failed ({failed[0][:160]}), see {log_path.name}")
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit code {done.returncode}, see {log_path.name}")
    for line in output.splitlines():
        if line.startswith(f"{loop}:"):
            log(line)
    log(f"{loop}: {pin_vid(output, vid_mv, deck.name):.3f} mV at the pins")


def main():
    try:
        values = environment()
        folder = values["SIGNOFF_DIR"]
        netlist = values["SIGNOFF_NETLIST"].read_text()
        vid_mv = vid_from(os.environ)
        decks = [(write_loop(folder, values["SIGNOFF_HEADER"], netlist, *loop, vid_mv), loop[0])
                 for loop in LOOPS]
        for deck, loop in decks:
            log(f"running {deck.name} at {vid_mv:g} mV")
            simulate(deck, loop, vid_mv)
    except (BenchError, OSError) as error:
        log(f"FAIL {error}")
        return 1

    # Measure every loop
    report = rxmeasure.measure_stability(folder, [loop[0] for loop in LOOPS])
    for line in report.lines():
        print(line, flush=True)
    if report.failures:
        log(f"{len(report.failures)} loops not measured")
        return 1
    log("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
