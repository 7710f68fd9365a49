#!/usr/bin/env python3
# Preamplifier sweep figures

import re
import sys

import numpy as np

TABLE_POINTS = (0.25, 0.45, 0.55, 0.65, 0.70, 0.75, 0.80, 0.85, 0.95, 1.15, 1.45)


def read_log(path):
    text = open(path, errors="replace").read()
    title = re.search(r"^(\S+): (\S+), vdd ([\d.]+) V$", text, re.M)
    if not title:
        sys.exit(f"{path}: no deck title line")
    header = re.search(r"^Index\s+(.*)$", text, re.M)
    if not header:
        sys.exit(f"{path}: no table")
    names = header[1].split()
    rows = [line.split()[1:] for line in text[header.end():].splitlines() if re.match(r"\d+\t", line)]
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"{path}: table rows do not match its header")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    return title[1], title[2], float(title[3]), columns


# Return the first vcm, going up, where values pass level, interpolated
def crossing(vcm, values, level):
    above = values > level
    for index in range(1, len(vcm)):
        if above[index] != above[index - 1]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return vcm[index - 1] + fraction * (vcm[index] - vcm[index - 1])
    return float("nan")


def figures(columns):
    vcm = np.round(columns["v(vcm)"], 6)
    vid = np.round(columns["v(vid)"], 6)
    points = np.unique(vcm)

    # form the gain from the +-5 mV points and read the rest at vid = 0
    gain, vocm, itn, itp = [], [], [], []
    for point in points:
        here = vcm == point
        low, high, zero = here & (vid < 0), here & (vid > 0), here & (vid == 0)
        rise = columns["vod"][high][0] - columns["vod"][low][0]
        gain.append(rise / (vid[high][0] - vid[low][0]))
        vocm.append(columns["vocm"][zero][0])
        itn.append(columns["itn"][zero][0])
        itp.append(columns["itp"][zero][0])
    gain, vocm, itn, itp = map(np.array, (gain, vocm, itn, itp))

    # take each tail's full current where its pair alone conducts
    itp_full, itn_full = itp[0], itn[-1]
    result = {
        "gain_min": gain.min(),
        "gain_min_vcm": points[gain.argmin()],
        "gain_max": gain.max(),
        "gain_max_vcm": points[gain.argmax()],
        "itn_full_ua": itn_full * 1e6,
        "itp_full_ua": itp_full * 1e6,
        "itn_10_vcm": crossing(points, itn, 0.1 * itn_full),
        "itn_50_vcm": crossing(points, itn, 0.5 * itn_full),
        "itp_50_vcm": crossing(points, itp, 0.5 * itp_full),
        "itp_10_vcm": crossing(points, itp, 0.1 * itp_full),
        "itn_fraction_at_start": itn[0] / itn_full,
        "itp_fraction_at_end": itp[-1] / itp_full,
        "vocm_min": vocm.min(),
        "vocm_max": vocm.max(),
    }
    result["gain_points_below_4"] = int(np.sum(gain < 4))
    result["gain_4_vcm"] = crossing(points, gain, 4.0)
    table = [(point, gain[index], itn[index] * 1e6, itp[index] * 1e6, vocm[index])
             for index, point in enumerate(points) if np.isclose(point, TABLE_POINTS).any()]
    return result, table


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: preamp_sweep.py LOG...")
    for path in sys.argv[1:]:
        deck, corner, vdd, columns = read_log(path)
        print(f"{deck}: {corner} at {vdd} V, {path}")
        result, table = figures(columns)
        for name, value in result.items():
            print(f"{name} = {value:.4g}")
        print(f"{'vcm':>6} {'gain':>6} {'itn_ua':>8} {'itp_ua':>8} {'vocm':>6}")
        for row in table:
            print("{:6.2f} {:6.2f} {:8.1f} {:8.1f} {:6.3f}".format(*row))
        print()


if __name__ == "__main__":
    main()
