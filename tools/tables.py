#!/usr/bin/env python3
"""Generates the gm/ID and gate-delay sizing tables with ngspice sweeps (build output, not committed)."""
import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# CORNERS
CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "ss_hot": ("mos_ss", 1.08, 85),
    "ss_cold": ("mos_ss", 1.08, -20),
    "ff_hot": ("mos_ff", 1.32, 85),
}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 0.8, 1.0]
WIDTH_UM = 10.0
OP_NAMES = ["ids", "gm", "gds", "cgg", "vth", "vdss"]

SPICEINIT = """set ngbehavior=hsa
set num_threads=1
osdi {osdi}/psp103.osdi
osdi {osdi}/mosvar.osdi
osdi {osdi}/r3_cmc.osdi
"""


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr and "=" not in result.stdout:
        sys.exit(f"tables: ngspice failed on {deck}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def read_wrdata(path, columns):
    rows = []
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        values = [float(x) for x in fields]
        # wrdata repeats the scale before every vector
        rows.append(values[1::2][:columns])
    if not rows:
        sys.exit(f"tables: {path} is empty")
    return rows


def gmid_table(folder, corner, device, length_um):
    model, vdd, temp = CORNERS[corner]
    sign = -1 if device == "pmos" else 1
    instance = f"n.x1.nsg13_lv_{device}"
    vds = sign * vdd / 2
    saves = " ".join(f"@{instance}[{name}]" for name in OP_NAMES)
    text = f"""gm/ID sweep {device} L={length_um}u at {corner}
.lib {PDK}/models/cornerMOSlv.lib {model}
.temp {temp}
vd d 0 {vds}
vg g 0 0
x1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u as={WIDTH_UM * 0.34}p ad={WIDTH_UM * 0.34}p ps={2 * (WIDTH_UM + 0.34)}u pd={2 * (WIDTH_UM + 0.34)}u
.control
save all {saves}
dc vg 0 {sign * vdd} {sign * 0.01}
"""
    text += "".join(f"let p{i} = @{instance}[{name}]\n" for i, name in enumerate(OP_NAMES))
    text += "wrdata out.txt " + " ".join(f"p{i}" for i in range(len(OP_NAMES))) + "\n.endc\n.end\n"
    run_deck(folder, "gmid", text)
    rows = read_wrdata(folder / "out.txt", len(OP_NAMES))
    gate = gate_capacitance(folder, corner, device, length_um)
    table = []
    for index, (ids, gm, gds, cgg, vth, vdss) in enumerate(rows):
        vgs = index * 0.01
        ids = abs(ids)
        if ids < 1e-12:
            continue
        table.append({
            "vgs": round(vgs, 3),
            "id_ua_per_um": ids / WIDTH_UM * 1e6,
            "gm_id": gm / ids,
            "ft_ghz": gm / (2 * 3.14159265 * float(gate(vgs))) / 1e9,
            "cgg_ff_per_um": float(gate(vgs)) / WIDTH_UM * 1e15,
            "gds_us_per_um": gds / WIDTH_UM * 1e6,
            "vth": abs(vth),
            "vdsat": abs(vdss),
        })
    return table


def gate_capacitance(folder, corner, device, length_um, step=0.05):
    """Cgg from the imaginary part of the gate current in an .ac run at 1 GHz, as a function of |Vgs|.

    The PSP operating-point cgg of the kit's subcircuit reads about four times low at L = 0.13 um
    against this measurement, so the tables take the gate capacitance from the AC current.
    """
    import numpy as np
    model, vdd, temp = CORNERS[corner]
    sign = -1 if device == "pmos" else 1
    points = np.arange(0.0, vdd + 1e-9, step)
    text = f"""gate capacitance {device} L={length_um}u at {corner}
.lib {PDK}/models/cornerMOSlv.lib {model}
.temp {temp}
vd d 0 {sign * vdd / 2}
vg g 0 dc 0 ac 1
x1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u as={WIDTH_UM * 0.34}p ad={WIDTH_UM * 0.34}p ps={2 * (WIDTH_UM + 0.34)}u pd={2 * (WIDTH_UM + 0.34)}u
.control
"""
    for index, vgs in enumerate(points):
        text += (f"alter vg dc={sign * vgs:.4f}\nac lin 1 1e9 1e9\n"
                 f"let cap = abs(imag(vg#branch))/(2*3.14159265*1e9)\necho cap $&cap\n")
    text += ".endc\n.end\n"
    out = run_deck(folder, "cgg", text)
    values = np.array([float(line.split()[1]) for line in out.splitlines() if line.startswith("cap ")])
    if values.size != points.size or not np.all(values > 0):
        sys.exit(f"tables: gate capacitance unreadable for {device} L={length_um} at {corner}")
    return lambda vgs: np.interp(vgs, points, values)


def delay_table(folder, corner):
    model, vdd, temp = CORNERS[corner]
    rows = []
    for fanout in (1, 2, 4, 8):
        text = f"""inverter delay FO{fanout} at {corner}
.lib {PDK}/models/cornerMOSlv.lib {model}
.temp {temp}
.subckt inv a y vdd
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn y a 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.2n 50p 50p 1n 2n)
x0 in a vdd inv m=1
x1 a b vdd inv m=1
x2 b c vdd inv m={fanout}
x3 c d vdd inv m={fanout * fanout}
.control
tran 1p 2.2n
meas tran tphl trig v(a) val={vdd / 2} fall=1 targ v(b) val={vdd / 2} rise=1
meas tran tplh trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1
echo "delay $&tphl $&tplh"
.endc
.end
"""
        out = run_deck(folder, "delay", text)
        line = [l for l in out.splitlines() if l.startswith("delay ")]
        if not line:
            sys.exit(f"tables: no delay printed for FO{fanout} at {corner}")
        _, tphl, tplh = line[0].split()
        rows.append({"fanout": fanout, "t_rise_ps": float(tphl) * 1e12, "t_fall_ps": float(tplh) * 1e12,
                     "t_mean_ps": (float(tphl) + float(tplh)) * 0.5e12})
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT.format(osdi=PDK / "osdi"))
    for corner in CORNERS:
        for device in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                write_csv(out / f"{device}_L{length:g}_{corner}.csv", gmid_table(work, corner, device, length))
        write_csv(out / f"inverter_delay_{corner}.csv", delay_table(work, corner))
    print(f"tables written to {out}")


if __name__ == "__main__":
    main()
