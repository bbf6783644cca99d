import argparse
import csv
import itertools
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from closematch import spice

BOLTZMANN = 1.380649e-23
T0 = 290.0
EMF_22DBM = math.sqrt(8 * 50 * 1e-3 * 10 ** (-22 / 10))
LG_STEPS = [round(1.6 + 0.2 * k, 2) for k in range(16)]

# Bottom plate of a cap_cmim, which its model leaves out: 0.8 % plus 7 fF.
def bottom_plate(farad):
    return 0.008 * farad + 7e-15


def cmim_side(farad):
    """Square cap_cmim side in um for a capacitance, at about 1.5 fF/um2 with its edge term."""
    return max(2.0, math.sqrt(farad / 1.5e-15))


BASE = {
    "i1": 2.3e-3, "wn1": 50, "wp1": 43, "wn2": 40, "wp2": 48,
    "i2": 1.5e-3, "wn21": 24, "wp21": 46, "wn22": 24, "wp22": 46,
    "ibuf": 6e-3, "wf": 120,
    "cin": 5e-12, "cp1": 1.5e-12, "cc2": 0.6e-12, "cbuf": 1e-12,
    "margin": 0.02, "margin2": 0.02, "pbody": 0, "plates": 1, "rails": 1, "far": 0, "cdec": 0,
}


def mos(name, drain, gate, source, bulk, kind, width):
    fingers = max(1, int(round(width / 1.0)))
    lines = []
    parts = math.ceil(fingers / 100)
    for part in range(parts):
        share = fingers // parts + (1 if part < fingers % parts else 0)
        lines.append(f"X{name}_{part} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={share * width / fingers:.3f}u l=0.13u ng={share}")
    return lines


def cap(name, a, b, farad, plate_on, plates=1):
    side = cmim_side(farad)
    lines = [f"X{name} {a} {b} cap_cmim w={side:.2f}u l={side:.2f}u"]
    if plates:
        lines.append(f"C{name}_bp {plate_on} 0 {bottom_plate(farad):.4e}")
    return lines


def servo(name, node, expression, vdd, rails=1, decoupling=0):
    """DC-only servo: a behavioural source, held within the rails, behind a 1 F capacitor to ground.

    With a decoupling capacitance, the node is fed through 5 kohm instead, as from a bias
    generator, and holds only that capacitance to ground."""
    low, high = (0, vdd) if rails else (-1, vdd + 1)
    lines = [f"Bservo_{name} servo_{name} 0 V=min(max({expression}, {low}), {high})"]
    if decoupling:
        side = cmim_side(decoupling)
        return lines + [f"Rservo_{name} servo_{name} {node} 5k",
                        f"Xservo_{name} {node} 0 cap_cmim w={side:.2f}u l={side:.2f}u"]
    return lines + [f"Rservo_{name} servo_{name} {node} 1", f"Cservo_{name} {node} 0 1"]


def inverter(stage, suffix, nets, names, widths, current, p, vdd, decoupling=0):
    """A cascoded inverter whose current, input Vds and output centre are set by servos."""
    gate_n, gate_p, x_n, x_p, out = nets
    n1, n2, p2, p1 = names
    lines = [f"Rbn{suffix} {gate_n} bn{suffix} 20k", f"Rbp{suffix} {gate_p} bp{suffix} 20k"]
    lines += mos(n1, f"{x_n}_d", gate_n, "0", "0", "nmos", widths[0])
    lines += [f"Vsn{stage} {x_n} {x_n}_d 0"]
    lines += mos(n2, out, f"bcn{suffix}", x_n, "0", "nmos", widths[1])
    lines += mos(p2, out, f"bcp{suffix}", x_p, x_p if p["pbody"] else "vdd", "pmos", widths[2])
    lines += mos(p1, x_p, gate_p, "vdd", "vdd", "pmos", widths[3])
    lines += servo(f"bn{suffix}", f"bn{suffix}", f"0.5 + 1e4 * ({current} - i(vsn{stage}))", vdd, p["rails"])
    lines += servo(f"bp{suffix}", f"bp{suffix}", f"0.6 + 20 * (v({out}) - v(to{stage}))", vdd, p["rails"])
    lines += servo(f"bcn{suffix}", f"bcn{suffix}", f"0.8 + 20 * (v(tn{stage}) - v({x_n}))", vdd, p["rails"], decoupling)
    lines += servo(f"bcp{suffix}", f"bcp{suffix}", f"0.4 + 20 * (v(tp{stage}) - v({x_p}))", vdd, p["rails"], decoupling)
    return lines


def deck(point, process, passives, vdd, temp):
    """The whole chain at one corner. Ideal servos stand in for the bias network here alone:
    they set each stage's current, hold each input device at its Vdsat plus a margin through its
    cascode gate, and centre each output in its window, at DC only."""
    p = point
    lines = [f"chain {process} {vdd} {temp}"]
    lines += spice.model_lines(process, passives)
    lines += [f".temp {temp}", f".include {Path(__file__).resolve().parent.parent / 'circuits' / 'lna_capbank.spice'}",
              f"vdd vdd 0 {vdd}",
              "vsrc emf 0 dc 0 ac 1", "Rsource emf rfin 50 noisy=0", "Rload rfout 0 50 noisy=0",
              "Lg rfin lgm 3n", "Rlg lgm gate 13"]

    # TARGET SOURCES, moved by the control loop
    for target in ("tn1", "tp1", "to1", "tn2", "tp2", "to2", "tsrc"):
        lines.append(f"V{target} {target} 0 dc 0.3")

    # STAGE 1
    lines += ["Cw_gate gate 0 10f"]
    lines += cap("cin", "gate", "gn", p["cin"], "gate", p["plates"])
    lines += cap("cp1", "gn", "gp", p["cp1"], "gp" if p["far"] else "gn", p["plates"])
    lines += inverter("1", "", ("gn", "gp", "xn", "xp", "o1"), ("mn1", "mn2", "mp2", "mp1"),
                      (p["wn1"], p["wn2"], p["wp2"], p["wp1"]), p["i1"], p, vdd, p["cdec"])
    lines += ["Cw_o1 o1 0 6f", "Xcb vdd 0 o1 c0 c1 c2 lna_capbank", "Vc0 c0 0 0", f"Vc1 c1 0 0", f"Vc2 c2 0 {vdd}"]

    # STAGE 2
    lines += cap("cn2", "o1", "gn2", p["cc2"], "gn2" if p["far"] else "o1", p["plates"])
    lines += cap("cp2", "o1", "gp2", p["cc2"], "gp2" if p["far"] else "o1", p["plates"])
    lines += inverter("2", "2", ("gn2", "gp2", "x2n", "x2p", "o2"), ("mn21", "mn22", "mp22", "mp21"),
                      (p["wn21"], p["wn22"], p["wp22"], p["wp21"]), p["i2"], p, vdd)
    lines += ["Cw_o2 o2 0 6f"]

    # BUFFER
    lines += cap("cbuf", "o2", "gf", p["cbuf"], "gf" if p["far"] else "o2", p["plates"])
    lines += ["Rbf gf bf 30k"]
    lines += mos("mf", "vdd", "gf", "fsrc", "0", "nmos", p["wf"])
    lines += ["Vsf fsrc srcs 0"]
    sink_width = p["ibuf"] / 40e-6
    lines += [f"Xms srcs bs 0 0 sg13_lv_nmos w={sink_width:.2f}u l=0.3u ng={max(1, round(sink_width / 0.5))}"]
    lines += servo("bs", "bs", f"0.5 + 1e3 * ({p['ibuf']} - i(vsf))", vdd, p["rails"])
    lines += servo("bf", "bf", "0.8 + 20 * (v(tsrc) - v(fsrc))", vdd, p["rails"])
    lines += cap("cout", "fsrc", "out", 5e-12, "fsrc", p["plates"])
    lines += ["Cw_out out 0 20f", "Vout out rfout 0"]

    lines += [".control", "set noaskquit"]
    lines += CONTROL.format(vdd=vdd, m1=p["margin"], m2=p["margin2"], lgs=" ".join(f"{v}e-9" for v in LG_STEPS)).splitlines()
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device(name, kind):
    return f"@n.x{name}_0.nsg13_lv_{kind}"


CONTROL = """
let k = 0
let m1 = {m1}
let m2 = {m2}
alter vtsrc dc = 0.35
while k < 6
  op
  let dn1 = {n1}[vdss]
  let dp1 = {p1}[vdss]
  let dn2 = {n2}[vdss]
  let dp2 = {p2}[vdss]
  let dn21 = {n21}[vdss]
  let dp21 = {p21}[vdss]
  let dn22 = {n22}[vdss]
  let dp22 = {p22}[vdss]
  let tn1 = dn1 + m1
  let tp1 = {vdd} - dp1 - m1
  let to1 = (v(xn) + dn2 + v(xp) - dp2) / 2
  if to1 > 0.7 * {vdd}
    let to1 = 0.7 * {vdd}
  end
  if to1 < 0.3 * {vdd}
    let to1 = 0.3 * {vdd}
  end
  let tn2 = dn21 + m2
  let tp2 = {vdd} - dp21 - m2
  let to2 = (v(x2n) + dn22 + v(x2p) - dp22) / 2
  if to2 > 0.7 * {vdd}
    let to2 = 0.7 * {vdd}
  end
  if to2 < 0.3 * {vdd}
    let to2 = 0.3 * {vdd}
  end
  let tsrc = @n.xms.nsg13_lv_nmos[vdss] + 0.05
  alter vtn1 dc = tn1
  alter vtp1 dc = tp1
  alter vto1 dc = to1
  alter vtn2 dc = tn2
  alter vtp2 dc = tp2
  alter vto2 dc = to2
  alter vtsrc dc = tsrc
  destroy all
  let k = k + 1
end
op
print i(vsn1) i(vsn2) i(vsf)
let margin_s1_n1 = {n1}[vds] - {n1}[vdss]
let margin_s1_n2 = {n2}[vds] - {n2}[vdss]
let margin_s1_p2 = {p2}[vds] - {p2}[vdss]
let margin_s1_p1 = {p1}[vds] - {p1}[vdss]
let margin_s2_n1 = {n21}[vds] - {n21}[vdss]
let margin_s2_n2 = {n22}[vds] - {n22}[vdss]
let margin_s2_p2 = {p22}[vds] - {p22}[vdss]
let margin_s2_p1 = {p21}[vds] - {p21}[vdss]
let gmid_n1 = {n1}[gm] / {n1}[ids]
let vo1 = v(o1)
let vo2 = v(o2)
let vsrc_dc = v(fsrc)
print margin_s1_n1 margin_s1_n2 margin_s1_p2 margin_s1_p1 margin_s2_n1 margin_s2_n2 margin_s2_p2 margin_s2_p1 gmid_n1 vo1 vo2 vsrc_dc
destroy all
foreach lg {lgs}
  alter lg = $lg
  let rq = 2 * pi * 7e9 * $lg / 10
  alter rlg = $&rq
  ac lin 21 6e9 8e9
  wrdata ac_$lg v(rfin) v(rfout) v(o2)
  destroy all
  noise v(rfout) vsrc lin 3 6.5e9 7.5e9
  setplot previous
  wrdata noise_$lg inoise_spectrum
  destroy all
end
"""


def _fill_control():
    names = {"n1": "mn1", "p1": "mp1", "n2": "mn2", "p2": "mp2",
             "n21": "mn21", "p21": "mp21", "n22": "mn22", "p22": "mp22"}
    kinds = {"n": "nmos", "p": "pmos"}
    replaced = CONTROL
    for key, name in names.items():
        replaced = replaced.replace("{" + key + "}", device(name, kinds[key[0]]))
    return replaced


CONTROL = _fill_control()


def _read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise spice.SpiceError(f"{path}: expected {2 * count} columns")
    return data


def simulate(point, corner, folder):
    process, vdd, temp, passives = spice.CORNERS[corner]
    log = spice.run(deck(point, process, passives, vdd, temp), folder, "chain")
    found = spice.values(log)
    result = {key: found[key] for key in found if key.startswith(("margin_", "gmid", "vo", "vsrc"))}
    result["i_stage1"] = abs(found.get("i(vsn1)", float("nan")))
    sweep = {}
    for lg in LG_STEPS:
        # wrdata of complex vectors writes real and imaginary parts after each time column
        data = np.loadtxt(Path(folder) / f"ac_{lg}e-9", ndmin=2)
        frequency = data[:, 0]
        vin = data[:, 1] + 1j * data[:, 2]
        vout = data[:, 4] + 1j * data[:, 5]
        vo2 = data[:, 7] + 1j * data[:, 8]
        s21 = 20 * np.log10(np.abs(2 * vout))
        s11 = 20 * np.log10(np.abs(2 * vin - 1))
        band = (frequency >= 6.5e9 - 1) & (frequency <= 7.5e9 + 1)
        at7 = int(np.argmin(np.abs(frequency - 7e9)))
        noise = np.loadtxt(Path(folder) / f"noise_{lg}e-9", ndmin=2)
        density = noise[1, 1]
        nf = 10 * math.log10(1 + density ** 2 / (4 * BOLTZMANN * T0 * 50))
        sweep[lg] = {"s21_min": float(s21.min()), "s21_7g": float(s21[at7]), "s21_8g": float(s21[-1]),
                     "s11_max": float(s11[band].max()), "nf_7g": nf,
                     "swing_o2_mv": float(abs(vo2[at7]) * EMF_22DBM * 1e3)}
    return result, sweep


def margins(folder, lg):
    """Worst margins of the three RF rows at one corner and one Lg, in dB."""
    data = np.loadtxt(Path(folder) / f"ac_{lg}e-9", ndmin=2)
    frequency = data[:, 0]
    vin = data[:, 1] + 1j * data[:, 2]
    vout = data[:, 4] + 1j * data[:, 5]
    band = (frequency >= 6.5e9 - 1) & (frequency <= 7.5e9 + 1)
    s21 = float(20 * np.log10(np.abs(2 * vout)).min())
    s11 = float(20 * np.log10(np.abs(2 * vin - 1))[band].max())
    density = np.loadtxt(Path(folder) / f"noise_{lg}e-9", ndmin=2)[1, 1]
    nf = 10 * math.log10(1 + density ** 2 / (4 * BOLTZMANN * T0 * 50))
    return min(s21 - 11, -8 - s11, 4.5 - nf), (s21, s11, nf)


def summarize(folders):
    """Every point and Lg of the maps: how many meet the typical rows, and the best at slow_hot."""
    combinations, feasible, best = 0, [], None
    for root in folders:
        for point in sorted(Path(root).glob("point_*")):
            for lg in LG_STEPS:
                try:
                    typical, t = margins(point / "typical", lg)
                    slow, s = margins(point / "slow_hot", lg)
                except (OSError, ValueError, IndexError):
                    continue
                combinations += 1
                record = (slow, typical, str(point), lg, t, s)
                if typical >= 0:
                    feasible.append(record)
                if best is None or min(slow, typical) > min(best[0], best[1]):
                    best = record
    print(f"points_times_lg = {combinations}")
    print(f"typical_feasible = {len(feasible)}")
    for label, record in [("best_both", best)] + [("typical_feasible", r) for r in sorted(feasible, reverse=True)[:5]]:
        if record is None:
            continue
        slow, typical, point, lg, t, s = record
        print(f"{label}: {point} lg {lg} nH, typical S21 {t[0]:.1f} S11 {t[1]:.1f} NF {t[2]:.2f}, "
              f"slow_hot S21 {s[0]:.1f} S11 {s[1]:.1f} NF {s[2]:.2f}, margins {typical:.2f} and {slow:.2f} dB")


def evaluate(task):
    index, point, root = task
    folder = Path(root) / f"point_{index:03d}"
    try:
        typical = simulate(point, "typical", folder / "typical")
        slow = simulate(point, "slow_hot", folder / "slow_hot")
    except (spice.SpiceError, OSError, ValueError, KeyError) as error:
        return index, point, None, str(error)
    best = None
    for lg in LG_STEPS:
        t, s = typical[1][lg], slow[1][lg]
        worst = min(s["s21_min"] - 11, -8 - t["s11_max"], -8 - s["s11_max"], 4.5 - s["nf_7g"])
        if best is None or worst > best["worst_margin_db"]:
            best = {"lg_nh": lg, "worst_margin_db": worst,
                    "s21_8g_slow": s["s21_8g"], "s21_min_slow": s["s21_min"], "nf_7g_slow": s["nf_7g"],
                    "s11_max_slow": s["s11_max"], "s11_max_typ": t["s11_max"], "s21_7g_typ": t["s21_7g"],
                    "s21_min_typ": t["s21_min"], "nf_7g_typ": t["nf_7g"], "swing_o2_mv_typ": t["swing_o2_mv"]}
    best["power_mw"] = 1.2 * (point["i1"] + point["i2"] + point["ibuf"] + 0.6e-3) * 1e3
    for corner, (result, _) in (("typ", typical), ("slow", slow)):
        for key, value in result.items():
            best[f"{key}_{corner}"] = value
    return index, point, best, ""


# Three maps were drawn: large devices, small devices, and wide cascodes in wells of their own
# with the coupling plates on the far side.
RANGES = {
    "large": {"i1": (1.5e-3, 3.2e-3), "wn1": (30, 90), "wn2_ratio": (0.6, 2.0), "wp2_ratio": (0.8, 2.0),
              "pbody": (0, 1), "cin": (2e-12, 5e-12), "cp1": (0.5e-12, 1.5e-12), "far": (0, 0)},
    "small": {"i1": (0.8e-3, 2.2e-3), "wn1": (12, 45), "wn2_ratio": (0.6, 2.0), "wp2_ratio": (0.8, 2.0),
              "pbody": (0, 1), "cin": (1.5e-12, 3e-12), "cp1": (0.4e-12, 1.2e-12), "far": (0, 0)},
    "cascode": {"i1": (1.5e-3, 3.0e-3), "wn1": (30, 70), "wn2_ratio": (1.0, 2.5), "wp2_ratio": (1.0, 2.5),
                "pbody": (1, 1), "cin": (1.5e-12, 3e-12), "cp1": (0.4e-12, 1.0e-12), "far": (1, 1)},
}
COMMON = {
    "wp1_ratio": (0.8, 2.2), "i2": (1.0e-3, 2.5e-3), "wn21": (15, 50), "wp21_ratio": (1.2, 2.5),
    "wn22_ratio": (0.8, 2.0), "wp22_ratio": (0.8, 2.0), "cc2": (0.2e-12, 0.6e-12), "ibuf": (4e-3, 10e-3),
    "wf": (80, 200), "cbuf": (0.4e-12, 1.0e-12), "margin": (0.0, 0.05),
}


def random_point(generator, ranges):
    spans = {**COMMON, **RANGES[ranges]}
    if ranges == "cascode":
        spans["wp1_ratio"] = (0.8, 2.0)
    draw = {key: generator.uniform(*span) for key, span in spans.items()}
    point = dict(BASE)
    point.update({key: draw[key] for key in ("i1", "wn1", "cin", "cp1", "i2", "wn21", "cc2", "ibuf", "wf", "cbuf", "margin")})
    point["pbody"] = int(draw["pbody"] > 0.5)
    point["wp1"] = point["wn1"] * draw["wp1_ratio"]
    point["wn2"] = point["wn1"] * draw["wn2_ratio"]
    point["wp2"] = point["wp1"] * draw["wp2_ratio"]
    point["wp21"] = point["wn21"] * draw["wp21_ratio"]
    point["wn22"] = point["wn21"] * draw["wn22_ratio"]
    point["wp22"] = point["wp21"] * draw["wp22_ratio"]
    point["margin2"] = point["margin"]
    point["far"] = int(draw["far"] > 0.5)
    return point


def points(plan, count=0, seed=1, ranges="cascode"):
    if plan == "base":
        return [dict(BASE)]
    if plan == "random":
        generator = np.random.default_rng(seed)
        return [random_point(generator, ranges) for _ in range(count)]
    sweeps = {
        "stage1": {"i1": [1.9e-3, 2.3e-3, 2.8e-3], "scale1": [0.8, 1.0, 1.25], "wp1_ratio": [0.7, 0.86, 1.0]},
        "cascode": {"wn2_ratio": [0.5, 0.8, 1.0], "wp2_ratio": [0.7, 1.1], "margin": [0.0, 0.02, 0.05]},
        "stage2": {"i2": [1.2e-3, 1.5e-3, 2.0e-3], "scale2": [0.7, 1.0, 1.4], "cc2": [0.3e-12, 0.6e-12]},
        "buffer": {"ibuf": [4e-3, 6e-3, 8e-3], "wf": [80, 120, 160], "cbuf": [0.5e-12, 1e-12]},
    }[plan]
    found = []
    for values in itertools.product(*sweeps.values()):
        point = dict(BASE)
        for key, value in zip(sweeps, values):
            if key == "scale1":
                for name in ("wn1", "wp1", "wn2", "wp2"):
                    point[name] = BASE[name] * value
            elif key == "wp1_ratio":
                point["wp1"] = point["wn1"] * value
            elif key == "wn2_ratio":
                point["wn2"] = point["wn1"] * value
            elif key == "wp2_ratio":
                point["wp2"] = point["wp1"] * value
            elif key == "scale2":
                for name in ("wn21", "wp21", "wn22", "wp22"):
                    point[name] = BASE[name] * value
            else:
                point[key] = value
        found.append(point)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m closematch.explore")
    parser.add_argument("--plan", default="base", choices=["base", "random", "stage1", "cascode", "stage2", "buffer"])
    parser.add_argument("--count", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--ranges", default="cascode", choices=sorted(RANGES))
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE on the base point")
    parser.add_argument("--out", default="build/explore")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--summary", nargs="*", help="summarize map folders instead of simulating")
    arguments = parser.parse_args(argv)
    if arguments.summary:
        summarize(arguments.summary)
        return 0
    for item in arguments.set:
        name, value = item.split("=")
        if name not in BASE:
            parser.error(f"{name} is not a parameter of the chain")
        BASE[name] = float(value)
    try:
        spice.kit()
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    root = Path(arguments.out) / (arguments.plan if arguments.plan != "random" else f"{arguments.ranges}_{arguments.seed}")
    root.mkdir(parents=True, exist_ok=True)
    tasks = [(index, point, str(root)) for index, point in enumerate(points(arguments.plan, arguments.count, arguments.seed, arguments.ranges))]
    rows = []
    failed = 0
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for index, point, best, error in pool.map(evaluate, tasks):
            if best is None:
                failed += 1
                print(f"point {index}: failed, {error}", file=sys.stderr)
                continue
            row = {**{k: (v * 1e3 if k in ("i1", "i2", "ibuf") else v * 1e12 if k.startswith("c") else v) for k, v in point.items()}, **best}
            rows.append(row)
            print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in row.items()), flush=True)
    if rows:
        with open(root / "map.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
