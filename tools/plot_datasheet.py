import csv
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def baseband(waves_csv, out_png):
    rows = list(csv.DictReader(open(waves_csv)))
    t = [float(r["time_ns"]) for r in rows]
    plt.figure(figsize=(6, 3))
    plt.plot(t, [float(r["i_mv"]) for r in rows], label="I")
    plt.plot(t, [float(r["q_mv"]) for r in rows], label="Q")
    plt.xlabel("time (ns)")
    plt.ylabel("differential baseband (mV)")
    plt.title("RF at 4 f_LO + 40 MHz, -30 dBm, typical, code 8 (extracted lo core)", fontsize=9)
    plt.legend(loc="upper right")
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out_png, dpi=90)
    plt.close()


def limits(path):
    rows = tomllib.load(open(path, "rb"))["spec"]
    return {row["name"]: row.get("min", row.get("max")) for row in rows}


def corners(values_csv, limits_toml, out_png):
    # one line a row and corner, as signoff run leaves it in build/signoff/NAME/spec/values.csv
    wanted = {"conversion_gain": "conversion gain (dB)", "function": "sideband rejection (dB)"}
    order = ["slow", "typical", "fast"]
    found = {key: {} for key in wanted}
    for row in csv.DictReader(open(values_csv)):
        name = row.get("row")
        if name in wanted and row.get("where") in order:
            found[name][row["where"]] = float(row["value"])
    missing = [f"{k} {c}" for k in wanted for c in order if c not in found[k]]
    if missing:
        sys.exit("no value for " + ", ".join(missing))
    fig, axes = plt.subplots(1, 2, figsize=(6, 2.6))
    for axis, (key, label) in zip(axes, wanted.items()):
        axis.bar(order, [found[key][c] for c in order], color="tab:blue")
        axis.set_title(label, fontsize=9)
        axis.grid(axis="y", alpha=0.3)
    bounds = limits(limits_toml)
    for axis, key in zip(axes, wanted):
        axis.axhline(bounds[key], color="tab:red", lw=1)
    plt.tight_layout()
    plt.savefig(out_png, dpi=90)
    plt.close()


def codes(codes_csv, out_png):
    rows = list(csv.DictReader(open(codes_csv)))
    fig, axes = plt.subplots(1, 2, figsize=(6, 2.6))
    for axis, (trim, figure, label) in zip(axes, [("phase", "phase_error_deg", "phase error (deg)"),
                                                   ("gain", "gain_error_db", "gain error (dB)")]):
        points = [(int(r["code"]), float(r[figure])) for r in rows if r["trim"] == trim]
        if len(points) != 16:
            sys.exit(f"{codes_csv}: {len(points)} {trim} codes, expected 16")
        axis.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=3)
        axis.set_xlabel(f"{trim} code")
        axis.set_title(label, fontsize=9)
        axis.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out_png, dpi=90)
    plt.close()


def trim(values_csv, out_png):
    # before and after trim for every sample and corner of model_trim
    order = ["slow", "typical", "fast"]
    found = {"untrimmed_phase_model": {}, "trimmed_phase_model": {}}
    for row in csv.DictReader(open(values_csv)):
        name = row.get("row")
        if name in found:
            corner, _, sample = row["where"].partition(" sample ")
            if corner in order and sample:
                found[name][(corner, int(sample))] = float(row["value"])
    keys = sorted(found["trimmed_phase_model"])
    if not keys or sorted(found["untrimmed_phase_model"]) != keys:
        sys.exit(f"{values_csv}: model_trim samples missing or unpaired")
    plt.figure(figsize=(6, 2.8))
    for index, corner in enumerate(order):
        samples = [k for k in keys if k[0] == corner]
        x = [index * 12 + k[1] for k in samples]
        plt.plot(x, [found["untrimmed_phase_model"][k] for k in samples], "o", color="tab:gray",
                 ms=4, label="before trim" if index == 0 else None)
        plt.plot(x, [found["trimmed_phase_model"][k] for k in samples], "o", color="tab:blue",
                 ms=4, label="after trim" if index == 0 else None)
    plt.axhline(1.0, color="tab:red", lw=1)
    plt.xticks([index * 12 + 5.5 for index in range(3)], order)
    plt.ylabel("|phase error| (deg)")
    plt.legend(loc="upper right", fontsize=8)
    plt.grid(axis="y", alpha=0.3)
    plt.tight_layout()
    plt.savefig(out_png, dpi=90)
    plt.close()


if __name__ == "__main__":
    command = sys.argv[1]
    if command == "baseband":
        baseband(sys.argv[2], sys.argv[3])
    elif command == "corners":
        corners(sys.argv[2], sys.argv[3], sys.argv[4])
    elif command == "codes":
        codes(sys.argv[2], sys.argv[3])
    elif command == "trim":
        trim(sys.argv[2], sys.argv[3])
    else:
        sys.exit(f"unknown plot {command}")
