# hansamp model table

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FIGURES = ["worst_arrival_ns", "peak_model_mv", "peak_transistor_mv", "peak_error_pct", "sndr_db"]
SHOWN = [
    ("tia_rest_v", "V", 1.0), ("tia_rt_ohm", "Ohm", 1.0), ("tia_k2_v_per_a2", "V/mA^2", 1e-6),
    ("tia_k3_v_per_a3", "V/mA^3", 1e-9), ("tia_f0_hz", "MHz", 1e-6), ("tia_q", "", 1.0),
    ("fol_shift_v", "V", 1.0), ("fol_gain", "", 1.0), ("fol_k2_per_v", "1/V", 1.0),
    ("cell_tau_s", "ps", 1e12), ("cell_cap_f", "fF", 1e15), ("droop_a_v_per_s", "mV/us", 1e-3),
    ("droop_b_per_s", "1/ms", 1e-3), ("hold_coupling", "%", 1e2), ("kick_gain_s", "ps", 1e12),
    ("kick_tau_s", "ps", 1e12), ("sample_ped_v", "mV", 1e3), ("sample_ped_slope", "mV/V", 1e3),
    ("sample_advance_s", "ps", 1e12), ("sample_advance_slope_s_per_v", "ps/V", 1e12),
    ("read_gain", "", 1.0), ("read_offset_v", "V", 1.0), ("read_k2_per_v", "1/V", 1.0),
    ("line_idle_v", "V", 1.0), ("strobe_delay_s", "ps", 1e12), ("hold_delay_s", "ps", 1e12),
    ("trig_delay_s", "ns", 1e9), ("trig_hyst_v", "mV", 1e3),
]


def read_params(path):
    params = {}
    for line in path.read_text().split("\n"):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}: unparsed line {line!r}")
        params[words[0]] = float(words[1])
    return params


def read_figures(path):
    text = path.read_text()
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if not found:
            raise ValueError(f"{path}: no {name}")
        figures[name] = float(found[-1])
    return figures


def skew_rms_ps(params):
    skews = [params[f"skew_s_{cell}"] for cell in range(32)]
    return math.sqrt(sum(value * value for value in skews) / len(skews)) * 1e12


def table(runs):
    header = "| | unit | " + " | ".join(CORNERS) + " |"
    lines = [header, "|---" * (len(CORNERS) + 2) + "|"]
    for name, unit, scale in SHOWN:
        cells = [f"{runs[corner][0][name] * scale:.4g}" for corner in CORNERS]
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    lines.append("| skew, rms of 32 cells | ps | " + " | ".join(f"{skew_rms_ps(runs[corner][0]):.3g}" for corner in CORNERS) + " |")
    for name in FIGURES:
        lines.append(f"| {name} | | " + " | ".join(f"{runs[corner][1][name]:.4g}" for corner in CORNERS) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="fitted model parameters and figures at every corner")
    parser.add_argument("runs", type=Path, help="signoff's spec folder of the model runs")
    args = parser.parse_args()
    runs = {}
    for corner in CORNERS:
        folder = args.runs / "model" / corner
        print(f"reading {folder}", flush=True)
        try:
            runs[corner] = (read_params(folder / "model.params"), read_figures(folder / "command.log"))
        except (OSError, ValueError, KeyError) as error:
            print(f"error: corner {corner}: {error}")
            return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
