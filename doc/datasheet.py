"""Writes doc/datasheet.md and its plots from the last `signoff run signoff/sar_adc.toml`.

Usage: python3 doc/datasheet.py --run build/signoff/sar_adc --out doc
"""

import argparse
import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import fft, linearity  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ", "slow", "fast")
MODEL_ROWS = {"model_agreement", "model_agreement_mismatch", "model_agreement_off_centre", "sndr",
              "sndr_stretch", "sfdr_stretch"}
LOGIC_ROWS = {"logic_bench", "logic_reset", "logic_setup_slack", "logic_hold_slack",
              "logic_route_violations"}


class DatasheetError(Exception):
    pass


def need(path):
    if not path.exists():
        raise DatasheetError("%s is missing: run `signoff run signoff/sar_adc.toml` first" % path)
    return path


def read_rows():
    """The locked rows, then the project's own. An own row named after a locked row with a
    suffix (ota_pm_main_reset after ota_pm_main) is listed right after that row."""
    locked, own = (tomllib.loads((ROOT / name).read_text()).get("spec", [])
                   for name in ("signoff/sar_adc.limits.toml", "signoff/sar_adc.toml"))
    rows = {}
    for row in locked:
        rows[row["name"]] = row
        for extra in own:
            if extra["name"].startswith(row["name"] + "_"):
                rows.setdefault(extra["name"], extra)
    for row in own:
        rows.setdefault(row["name"], row)
    return rows


def read_values(run):
    values = {}
    with need(run / "spec" / "values.csv").open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    if not values:
        raise DatasheetError("values.csv holds no figure")
    return values


def read_pending():
    pending = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending.append((key, reason.strip()))
    return pending


def number(value):
    value = float(value)
    if value == 0 or 0.01 <= abs(value) < 10000:
        return ("%.4g" % value)
    return "%.3g" % value


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append("at least %s" % number(row["min"]))
    if "max" in row:
        parts.append("at most %s" % number(row["max"]))
    return ", ".join(parts)


def source(name):
    if name in MODEL_ROWS:
        return "model"
    if name in LOGIC_ROWS:
        return "RTL" if name in ("logic_bench", "logic_reset") else "routed controller"
    return "transistors (extracted array, schematic blocks)"


def met(row, value):
    value = float(value)
    return not (("min" in row and value < row["min"]) or ("max" in row and value > row["max"]))


def characteristics(rows, values, pending_keys):
    lines = ["| Parameter | Limit | Unit | typ | slow | fast | Samples | From | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        records = values.get(name, [])
        cells = {corner: "" for corner in CORNERS}
        samples = []
        for record in records:
            if record["where"] in cells:
                cells[record["where"]] = number(record["value"])
            else:
                samples.append(record)
        if samples:
            worst = [float(s["value"]) for s in samples]
            if "sigma" in samples[0]["where"]:
                sample_text = "%s (%s)" % (number(worst[0]), samples[0]["where"].split(", ")[-1])
            else:
                pick = min(worst) if "min" in row and "max" not in row else max(worst, key=abs)
                sample_text = "%s worst of %d" % (number(pick), len(worst))
        else:
            sample_text = ""
        if not records:
            status = "not measured"
        elif all(met(row, record["value"]) for record in records):
            status = "met"
        else:
            status = "unmet"
        if row.get("stretch"):
            status += " (stretch)"
        elif status == "unmet" and "sar_adc:spec:%s" % name in pending_keys:
            status += ", pending"
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            row.get("about", name), limit_text(row), row.get("unit", ""), cells["typ"],
            cells["slow"], cells["fast"], sample_text, source(name), status))
    return "\n".join(lines)


def corner_table():
    corners = tomllib.loads((ROOT / "signoff/sar_adc.limits.toml").read_text())["corner"]
    lines = ["| Corner | MOS | VDD | Temperature | Passives |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append("| %s | %s | %.2f V | %d C | %s |" % (
            corner["name"], corner["process"], corner["vdd"], corner["temp"],
            corner.get("cap", "typ")))
    return "\n".join(lines)


# plots

def finish(fig, axis, xlabel, ylabel, title, path, legend=True):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    if legend:
        axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_ramp(run, out):
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    pattern = re.compile(r"ramp level\s+([-0-9.]+) LSB\s+code\s+(\d+)\s+error\s+([-+0-9.]+) LSB")
    for corner in CORNERS:
        text = need(run / "spec" / "ramp" / corner / "command.log").read_text()
        points = sorted((float(m[1]), float(m[3])) for m in pattern.finditer(text))
        if not points:
            raise DatasheetError("no ramp levels in the %s ramp's command.log" % corner)
        axis.plot(*zip(*points), "o", label=corner, markersize=4)
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.axhline(-1.0, color="grey", linewidth=0.8)
    finish(fig, axis, "input level (LSB)", "code error (LSB)",
           "Eight-level ramp, transistors with the extracted array", out / "datasheet_ramp.png")


def model_fft_folders(run):
    folders = sorted(path for path in (run / "spec" / "model_fft").glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError("the run has no model_fft folder")
    return folders


def plot_spectrum(run, out):
    folder = next((f for f in model_fft_folders(run) if f.name.startswith("typ")), None)
    if folder is None:
        raise DatasheetError("the run has no model_fft run at typ")
    codes = np.loadtxt(need(folder / "model_fft_codes.txt"), dtype=int, ndmin=1)
    result = fft.figures(codes)
    full_scale_power = 512.0 ** 2 / 2
    power_db = 10 * np.log10(np.maximum(fft.spectrum(codes), 1e-20) / full_scale_power)
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    frequency = np.arange(len(power_db)) * 5.0 / len(codes)
    axis.plot(frequency[1:], power_db[1:], linewidth=0.6)
    axis.set_ylim(-140, 5)
    title = "Model, %s, %d points: SNDR %.1f dB, SFDR %.1f dB" % (
        folder.name.replace("_", " "), len(codes), result["sndr_db"], result["sfdr_db"])
    finish(fig, axis, "frequency (MHz)", "dBFS", title, out / "datasheet_spectrum.png", legend=False)
    return folder.name


def plot_residue(run, out):
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    for corner in CORNERS:
        data = np.loadtxt(need(run / "spec" / "ramp" / corner / "amp_settling.txt"), ndmin=2)
        if data.shape[1] != 2 or len(data) < 10:
            raise DatasheetError("the %s amplifier waveform is garbled" % corner)
        time_ns = 1e9 * (data[:, 0] - data[0, 0])
        axis.plot(time_ns, 1e3 * data[:, 1], label=corner, linewidth=1)
    finish(fig, axis, "time from the split opening (ns)", "fine node, differential (mV)",
           "Residue amplification, schematic amplifier, extracted array", out / "datasheet_residue.png")


def linearity_tables(run):
    tables = {}
    for folder in model_fft_folders(run):
        tables[folder.name] = linearity.read_table(need(folder / linearity.TABLE))
    return tables


def plot_linearity(tables, out):
    name = next((name for name in tables if name.startswith("typ")), None)
    if name is None:
        raise DatasheetError("the run has no model_fft run at typ")
    codes, dnl, inl = tables[name]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=80, sharex=True)
    top.plot(codes, dnl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    top.set_title("Model, %s, code density" % name.replace("_", " "))
    bottom.plot(codes, inl, linewidth=0.6)
    finish(fig, bottom, "code", "INL (LSB)", "", out / "datasheet_linearity.png", legend=False)
    return name


def linearity_figures(tables):
    lines = ["| Where | DNL min (LSB) | DNL max (LSB) | INL max (LSB) | Missing inner codes |",
             "|---|---|---|---|---|"]
    for name, (codes, dnl, inl) in sorted(tables.items()):
        lines.append("| %s | %.2f | %.2f | %.2f | %d |" % (
            name.replace("_", " "), np.nanmin(dnl), np.nanmax(dnl), np.nanmax(np.abs(inl)),
            np.count_nonzero(dnl[1:-1] <= -1.0)))
    return "\n".join(lines)


def model_figures(values):
    lines = ["| Where | SNDR (dB) | SFDR (dB) | ENOB (bit) |", "|---|---|---|---|"]
    sndr = {r["where"]: float(r["value"]) for r in values.get("sndr", [])}
    sfdr = {r["where"]: float(r["value"]) for r in values.get("sfdr_stretch", [])}
    if not sndr:
        return "The run holds no model FFT figure."
    for where in sorted(sndr):
        lines.append("| %s | %.2f | %s | %.2f |" % (
            where, sndr[where], "%.2f" % sfdr[where] if where in sfdr else "",
            (sndr[where] - 1.76) / 6.02))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/sar_adc")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    try:
        report = json.loads(need(run / "report.json").read_text())
        rows = read_rows()
        values = read_values(run)
        pending = read_pending()
        plot_ramp(run, out)
        spectrum_run = plot_spectrum(run, out)
        plot_residue(run, out)
        tables = linearity_tables(run)
        linearity_run = plot_linearity(tables, out)
    except (OSError, ValueError, KeyError, DatasheetError, fft.FftError, linearity.LinearityError) as error:
        print("datasheet: %s" % error, file=sys.stderr)
        return 1

    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime,
                                            datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    pending_keys = {key for key, _ in pending}
    text = TEMPLATE.format(
        run="`signoff run signoff/sar_adc.toml` of %s, which ended SIGNOFF %s" % (stamp, report["verdict"]),
        corners=corner_table(),
        characteristics=characteristics(rows, values, pending_keys),
        model=model_figures(values),
        spectrum_run=spectrum_run.replace("_", " "),
        linearity=linearity_figures(tables),
        linearity_run=linearity_run.replace("_", " "),
        pending="\n".join("| %s | %s |" % (key, reason) for key, reason in pending),
    )
    (out / "datasheet.md").write_text(text)
    print("wrote %s" % (out / "datasheet.md"))
    return 0


TEMPLATE = """<!-- Generated by doc/datasheet.py from the last signoff run; do not edit by hand. -->
# lucidrange datasheet

lucidrange is a fully differential 10-bit, 5 MS/s two-step sub-ranging SAR ADC on IHP SG13G2
low-voltage MOS at 1.2 V. A 6-bit coarse search runs on the whole sampling top plate. A
bootstrapped switch then splits the top plate, the residue amplifier drives the fine part to
eight times the residue, and a 5-bit fine search with one bit of overlap finishes the code on
the same comparator. The code is clip(16 C + F - 8, 0, 1023).

Every figure below comes from the {run}. Transistor figures are simulated with the array
drawn and extracted and the other blocks as schematics with junction areas and estimated
wire loads. Model figures come from the real-number SystemVerilog model, whose parameters
are taken from short block runs at the same corner and mismatch sample.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input around VCM, 1.370 V peak to peak full scale |
| clk | in | 80 MHz clock, 16 cycles a conversion |
| rst_n | in | controller reset, active low |
| code[9:0], valid | out | output code, valid for one cycle |
| vref, vcm | in | 1.0 V and 0.5 V references |
| ibias | in | 10 uA sunk by the converter |
| vdd, vss | supply | 1.14 to 1.26 V |

## Operating corners

{corners}

VREF and VCM stay at 1.0 V and 0.5 V at every corner. Mismatch samples use the kit's
Monte Carlo sections with fixed seeds.

## Electrical characteristics

{characteristics}

The differential full scale is 1.370 V and the LSB 1.338 mV. About 30 units of extracted
wiring and 15 units of switch, amplifier and comparator load sit on each 240-unit top
plate, so the coarse steps are 0.86 of what the capacitor ratios alone would give.

## Dynamic performance (model)

The model converts a coherent 4096-point sine at -1 dBFS near the Nyquist frequency at
5 MS/s, with the sampling switch's distortion, kT/C, amplifier and comparator noise, the
capacitor mismatch of the extracted array and the measured offsets.

{model}

![Model spectrum](datasheet_spectrum.png)

The spectrum is the run at {spectrum_run}.

## Static linearity (model)

The model converts a slow ramp that runs 8 LSB past each end of the range, with about 63
conversions a code and its noise on. DNL is each code's hit count over the mean of the
inner codes, less one. INL is the transition level against the line through the first and
last transitions. A code with DNL of -1 is missing.

{linearity}

![Model DNL and INL](datasheet_linearity.png)

The plot is the run at {linearity_run}.

## Linearity (transistors)

The eight-level ramp converts three levels within 2 LSB of a coarse-code boundary, the
inner levels at bin centres and each end level four times a quarter LSB apart. The error
is the code minus the line through the mean end codes, quantisation included.

![Ramp code error](datasheet_ramp.png)

## Residue amplifier

The split opens on falling edge 8 and the amplifier settles until SW2 opens on rising
edge 11. The plot shows the fine node during that window in the model's parameter run.

![Residue settling](datasheet_residue.png)

## Timing

| Cycles | Phase | What happens |
|---|---|---|
| 0 to 1 | sample | input and split switches on, bottom plates at VCM, amplifier in reset |
| 2 to 7 | coarse | decisions D5 to D0 on falling edges 2 to 7, each moving its capacitor on the next rising edge |
| 8 to 10 | amplify | split opens on falling edge 8, SW1 and SW2 close once the split switch is off and open on rising edge 11 |
| 11 to 15 | fine | decisions F4 to F0 on falling edges 11 to 15, F4 to F1 moving CF3 to CF0 |
| 0 of next | output | code valid for one cycle |

A conversion takes 200 ns. The comparator fires on each falling edge it is enabled for, and
its decision is taken on the next rising edge, which also moves the bottom plates.

## Power, start-up and reset

Power is drawn from VDD, VREF and VCM while converting at typical, the controller excluded
(row power above). After power-up the converter loses the conversions given in the row
conversions_lost_power_up, and after a reset in mid-conversion those in
conversions_lost_reset, counted from the first conversion after the reset.

## Layout

The split array is 16 rows of 50 cap_cmim units with a ring of dummies, each group placed
symmetrically about the centre, and VCM shields between the left, fine and feedback rows.

![Split array](cdac_layout.png)

## What is not met

| Item | Reason |
|---|---|
{pending}

## Changes from the 65 nm design

The converter follows "A 12-Bit, 10 MS/s Two-Step Sub-Ranging SAR ADC with Top-Plate
Dividing" (Sections 2 and 3). Its array uses manually drawn MOM capacitors, for which no
Monte Carlo model exists. We use the kit's 2 um by 2 um cap_cmim units instead, so the
array's mismatch comes from the kit's Monte Carlo and every sample above draws it on the
extracted array. The MIM units are larger than the 2 fF and 4 fF MOM units, which sets
the array at 800 units and the input capacitance at about 1.1 pF a side.

Resolution drops from 12 to 10 bits and the rate from 10 to 5 MS/s. SG13G2's low-voltage
MOS at 1.2 V leaves the residue amplifier less intrinsic gain and headroom than 65 nm, so
the gain-boosted folded cascode of the 65 nm design becomes a two-stage Miller amplifier
that stays biased throughout, with a 30 ns amplification window and a residue gain error
that a 10-bit fine search tolerates.

The supply floor (1.14 V) follows the amplifier's headroom. Its input pair and tail share
about 0.6 V at ss, -20 C and 1.14 V, so the pairs are long devices in weak inversion. The
65 nm design reports the same limit, with its amplifier losing its bias below about 1.1 V
(Section 4).
"""


if __name__ == "__main__":
    sys.exit(main())
