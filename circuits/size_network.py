#!/usr/bin/env python3
"""Network sizing with each state's node capacitances in it."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
FREQS = np.linspace(2.40e9, 2.48e9, 9)
F0 = 2.44e9
Q = 15.0
Z0 = 100.0
MIM_CA = 2e-15       # F/um2, nominal
MIM_DW = 0.15        # um added to each side
MIM_SIDE_MAX = 30.0  # um, the generator's largest side


def core_netlist(unit):
    """The drawn core's netlist where the layout is extracted, else the schematic."""
    drawn = ROOT / "build" / "extracted" / "own" / f"{unit}.spice"
    if drawn.is_file():
        return drawn
    if "--extracted" in sys.argv:
        sys.exit(f"no extracted netlist {drawn}: run make extract first")
    return ROOT / "circuits" / f"{unit}.spice"


def core_without_mims(unit):
    """The core's netlist with its MIMs taken out and the T nodes brought out as ports."""
    kept, skip = [], False
    for line in core_netlist(unit).read_text().split("\n"):
        # Drop each MIM with its continuation lines
        if line.startswith("+") and skip:
            continue
        skip = "cap_mim" in line and not line.startswith("*")
        if not skip:
            kept.append(line)
    text = "\n".join(kept)
    text = re.sub(rf"\.subckt {unit} ", f".subckt {unit}_switches t_p t_n ", text, count=1, flags=re.I)
    return re.sub(rf"\.ends {unit}\b", f".ends {unit}_switches", text, flags=re.I)


def extract(unit, state):
    """Differential 4-port S-parameters (x_in, T, x_out, y) of a core with no MIMs, at tt."""
    OUT.mkdir(parents=True, exist_ok=True)
    tag = unit[-2:]
    g_lp, g_hp = ("1.8", "0") if state == "lp" else ("0", "1.8")
    # The kit's pw2dn model has rs of a few pico-ohms here, and roundoff across it upsets the
    # operating point, so rs is set to zero.
    junction_names = " ".join(f"xw.xj{k}_{side}" for side in "pn" for k in range(1, 5))
    wells = " ".join(f"pw{tag}_{k}{side}" for side in "pn" for k in range(1, 5)) + f" dnw{tag}_p dnw{tag}_n"
    deck = f"""* {unit} {state} switch network
.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/circuits/clasp_beam_shifter.spice
{core_without_mims(unit)}
xdut t_p t_n xi_p xi_n xo_p xo_n y_p y_n ghp glp body vdd 0 {wells} {unit}_switches
xw {wells} 0 core_wells
vdd vdd 0 1.8
vghp ghp 0 {g_hp}
vglp glp 0 {g_lp}
vbody body 0 0
v1 xi_p xi_n dc 0 ac 1 portnum 1 z0 {Z0}
v2 t_p t_n dc 0 ac 1 portnum 2 z0 {Z0}
v3 xo_p xo_n dc 0 ac 1 portnum 3 z0 {Z0}
v4 y_p y_n dc 0 ac 1 portnum 4 z0 {Z0}
.control
foreach junction {junction_names}
  altermod $junction:diodeint rs=0
end
sp lin {len(FREQS)} {FREQS[0]} {FREQS[-1]}
set wr_singlescale
wrdata {OUT}/{unit}_{state}.dat {' '.join(f'S_{i}_{j}' for i in range(1, 5) for j in range(1, 5))}
.endc
.end
"""
    path = OUT / f"{unit}_{state}.sp"
    path.write_text(deck)
    (OUT / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, capture_output=True, text=True)
    if done.returncode or "rror" in done.stdout:
        sys.exit(f"ngspice failed on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    data = np.loadtxt(OUT / f"{unit}_{state}.dat")
    # Each complex vector is written as real and imaginary columns after the one frequency column.
    s = data[:, 1::2] + 1j * data[:, 2::2]
    s = s.reshape(len(FREQS), 4, 4)
    eye = np.eye(4)
    return np.array([np.linalg.solve((eye + m).T, (eye - m).T).T / Z0 for m in s])


def coil(l, f):
    w = 2 * np.pi * f
    return 2 * F0 * np.pi * l / Q + 1j * w * l


def branch(y, a, b, admittance):
    """Add an admittance between two nodes of a nodal matrix."""
    y[a, a] += admittance
    y[b, b] += admittance
    y[a, b] -= admittance
    y[b, a] -= admittance


def end_to_end(y):
    """S21, S11 and S22 between the first and last node of a nodal matrix, the rest reduced out."""
    outer, inner = [0, len(y) - 1], list(range(1, len(y) - 1))
    reduced = y[np.ix_(outer, outer)] - y[np.ix_(outer, inner)] @ np.linalg.solve(y[np.ix_(inner, inner)], y[np.ix_(inner, outer)])
    eye = np.eye(2)
    s = (eye - Z0 * reduced) @ np.linalg.inv(eye + Z0 * reduced)
    return s[1, 0], s[0, 0], s[1, 1]


def words_figures(responses, count):
    """Worst RMS phase error, insertion loss and return loss over the words of a response function."""
    phases, il, rl = [], 0.0, 99.0
    for state in range(count):
        s21, s11, s22 = responses(state)
        phases.append(np.angle(s21, deg=True))
        il = max(il, -20 * np.log10(np.abs(s21)).min())
        rl = min(rl, -20 * np.log10(np.abs(np.concatenate([s11, s22]))).max())
    errors = [(phases[k] - phases[0] - 45 * k + 180) % 360 - 180 for k in range(count)]
    rms = np.sqrt(np.mean(np.square(errors), axis=0)).max()
    return rms, il, rl


def response(values, cores, state):
    """Differential S21 and S11, S22 over the band for one word."""
    ls45, cs45, lp45, cp45, ls90, cs90, lp90, cp90, lmid = values
    bit45, bit90 = state & 1, state >> 1
    s21, s11, s22 = [], [], []
    for n, f in enumerate(FREQS):
        w = 2 * np.pi * f
        # nodes: 0 p1, 1 x1, 2 t45, 3 x2, 4 y45, 5 x3, 6 t90, 7 x4, 8 y90, 9 p2
        y = np.zeros((10, 10), complex)
        branch(y, 0, 1, 1 / (2 * coil(ls45, f)))
        branch(y, 3, 5, 1 / (2 * coil(lmid, f)))
        branch(y, 7, 9, 1 / (2 * coil(ls90, f)))
        y[4, 4] += 1 / (2 * coil(lp45, f))
        y[8, 8] += 1 / (2 * coil(lp90, f))
        for nodes, matrix, cs, cp in (((1, 2, 3, 4), cores["hplp45"]["hp" if bit45 else "lp"][n], cs45, cp45),
                                      ((5, 6, 7, 8), cores["hplp90"]["hp" if bit90 else "lp"][n], cs90, cp90)):
            x_in, t, x_out, yy = nodes
            # Core Y is taken at ports x_in, T, x_out, y in that order.
            order = [x_in, t, x_out, yy]
            for i in range(4):
                for j in range(4):
                    y[order[i], order[j]] += matrix[i, j]
            branch(y, x_in, t, 1j * w * cs / 2)
            branch(y, x_out, t, 1j * w * cs / 2)
            branch(y, t, yy, 1j * w * cp / 2)
        for values_out, value in zip((s21, s11, s22), end_to_end(y)):
            values_out.append(value)
    return np.array(s21), np.array(s11), np.array(s22)


def figures(values, cores):
    return words_figures(lambda state: response(values, cores, state), 4)


def cost(scaled, start, cores):
    values = start * np.exp(scaled)
    rms, il, rl = figures(values, cores)
    return rms ** 2 + 0.5 * max(0.0, 22 - rl) ** 2 + 0.2 * il ** 2


def nelder_mead(function, x0, step=0.1, iterations=1500):
    points = [x0] + [x0 + step * np.eye(len(x0))[i] for i in range(len(x0))]
    scores = [function(p) for p in points]
    for _ in range(iterations):
        order = np.argsort(scores)
        points, scores = [points[i] for i in order], [scores[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        score = function(reflected)
        if score < scores[0]:
            expanded = centre + 2 * (centre - points[-1])
            other = function(expanded)
            points[-1], scores[-1] = (expanded, other) if other < score else (reflected, score)
        elif score < scores[-2]:
            points[-1], scores[-1] = reflected, score
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            other = function(contracted)
            if other < scores[-1]:
                points[-1], scores[-1] = contracted, other
            else:
                points = [points[0] + 0.5 * (p - points[0]) for p in points]
                scores = [function(p) for p in points]
    best = int(np.argmin(scores))
    return points[best]


def textbook(theta):
    w = 2 * np.pi * F0
    z = Z0 / 2
    return [z * np.tan(np.radians(theta / 2)) / w, 1 / (2 * w * z * np.tan(np.radians(theta / 2))),
            z / (w * np.sin(np.radians(theta))), np.sin(np.radians(theta)) / (2 * w * z)]


def netlist(cell):
    """The drawn cell's netlist where the layout is extracted, else the schematic."""
    drawn = ROOT / "build" / "extracted" / "own" / f"{cell}.spice"
    if drawn.is_file():
        return drawn
    if "--extracted" in sys.argv:
        sys.exit(f"no extracted netlist {drawn}: run make extract first")
    return ROOT / "circuits" / f"{cell}.spice"


def sparameters(name, cells, body, ports, rs_zero):
    """Differential S-parameters of a deck body at tt, returned as Y matrices over the band."""
    OUT.mkdir(parents=True, exist_ok=True)
    includes = "\n".join(f".include {netlist(cell)}" for cell in cells)
    sources = "\n".join(f"v{k + 1} {p} {n} dc 0 ac 1 portnum {k + 1} z0 {Z0}" for k, (p, n) in enumerate(ports))
    count = len(ports)
    vectors = " ".join(f"S_{i}_{j}" for i in range(1, count + 1) for j in range(1, count + 1))
    # The kit's pw2dn model has rs of a few pico-ohms here, and roundoff across it upsets the
    # operating point, so rs is set to zero.
    deck = f"""* {name}
.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/circuits/clasp_beam_shifter3.spice
.include {ROOT}/circuits/bias_driver.spice
{includes}
{body}
{sources}
.control
foreach junction {" ".join(rs_zero)}
  altermod $junction:diodeint rs=0
end
sp lin {len(FREQS)} {FREQS[0]} {FREQS[-1]}
set wr_singlescale
wrdata {OUT}/{name}.dat {vectors}
.endc
.end
"""
    path = OUT / f"{name}.sp"
    path.write_text(deck)
    (OUT / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, capture_output=True, text=True)
    if done.returncode or "rror" in done.stdout:
        sys.exit(f"ngspice failed on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    data = np.loadtxt(OUT / f"{name}.dat")
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(len(FREQS), count, count)
    eye = np.eye(count)
    return np.array([np.linalg.solve((eye + m).T, (eye - m).T).T / Z0 for m in s])


def drawn_core(unit, state):
    """Three-port (x_in, x_out, y) of a drawn core with its MIMs, driven as in the benches."""
    bit = "1.8" if state == "hp" else "0"
    wells = " ".join(f"pw{k}_{side}" for side in "pn" for k in range(1, 5)) + " dnw_p dnw_n"
    body = f"""vdd vdd 0 1.8
vb b 0 {bit}
xdrv b g_hp g_lp body vdd 0 bias_driver
xdut xi_p xi_n xo_p xo_n y_p y_n g_hp g_lp body vdd 0 {wells} {unit}
xw {wells} 0 core_wells"""
    junctions = [f"xw.xj{k}_{side}" for side in "pn" for k in range(1, 5)]
    return sparameters(f"{unit}_{state}_drawn", [unit], body,
                       [("xi_p", "xi_n"), ("xo_p", "xo_n"), ("y_p", "y_n")], junctions)


def drawn_swap(state):
    """Two-port (c1, c2) of the swap with its driver and well junctions."""
    bit = "1.8" if state == "cross" else "0"
    wells = "pwa1_p pwa2_p pwa1_n pwa2_n pwb1_p pwb2_p pwb1_n pwb2_n dnw"
    body = f"""vdd vdd 0 1.8
vb b 0 {bit}
xdrv b g_hp g_lp body vdd 0 bias_driver
xdut c1_p c1_n c2_p c2_n g_hp g_lp body vdd 0 {wells} cross180
xw {wells} 0 swap_wells
xrb1_p c1_p 0 0 sky130_fd_pr__res_high_po w=0.35 l=20.6
xrb1_n c1_n 0 0 sky130_fd_pr__res_high_po w=0.35 l=20.6"""
    junctions = [f"xw.xj{path}{k}_{side}" for path in "ab" for k in (1, 2) for side in "pn"]
    return sparameters(f"cross180_{state}", ["cross180"], body, [("c1_p", "c1_n"), ("c2_p", "c2_n")], junctions)


def response3(coils, blocks, word):
    """Differential S21, S11 and S22 over the band for one 3-bit word, coils in the order of COILS3."""
    ls45, lmid45, lmid90, ls90, lp45, lp90 = coils
    core45 = blocks["hplp45"]["hp" if word & 1 else "lp"]
    core90 = blocks["hplp90"]["hp" if word & 2 else "lp"]
    swap = blocks["cross180"]["cross" if word & 4 else "straight"]
    s21, s11, s22 = [], [], []
    for n, f in enumerate(FREQS):
        # nodes: 0 p1, 1 x1, 2 x2, 3 c1, 4 c2, 5 x3, 6 x4, 7 y45, 8 y90, 9 p2
        y = np.zeros((10, 10), complex)

        # Each differential coil is two line coils in series across the port pair.
        branch(y, 0, 1, 1 / (2 * coil(ls45, f)))
        branch(y, 2, 3, 1 / (2 * coil(lmid45, f)))
        branch(y, 4, 5, 1 / (2 * coil(lmid90, f)))
        branch(y, 6, 9, 1 / (2 * coil(ls90, f)))
        y[7, 7] += 1 / (2 * coil(lp45, f))
        y[8, 8] += 1 / (2 * coil(lp90, f))
        for order, matrix in (((1, 2, 7), core45[n]), ((3, 4), swap[n]), ((5, 6, 8), core90[n])):
            for i, a in enumerate(order):
                for j, b in enumerate(order):
                    y[a, b] += matrix[i, j]
        for values_out, value in zip((s21, s11, s22), end_to_end(y)):
            values_out.append(value)
    return np.array(s21), np.array(s11), np.array(s22)


def figures3(coils, blocks):
    return words_figures(lambda word: response3(coils, blocks, word), 8)


COILS3 = ["l3_s45", "l3_mid45", "l3_mid90", "l3_s90", "l3_p45", "l3_p90"]


def main3():
    # Extract the drawn cores with their MIMs, and the swap
    blocks = {}
    for unit in ("hplp45", "hplp90"):
        print(f"extracting {unit} from {netlist(unit).relative_to(ROOT)}", flush=True)
        blocks[unit] = {state: drawn_core(unit, state) for state in ("lp", "hp")}
    print(f"extracting cross180 from {netlist('cross180').relative_to(ROOT)}", flush=True)
    blocks["cross180"] = {state: drawn_swap(state) for state in ("straight", "cross")}

    # Start from the 2-bit coils, with Lmid split in proportion to the outer series coils
    text = (ROOT / "circuits" / "clasp_beam_shifter.spice").read_text()
    two_bit = {name: float(re.search(rf"\b{name}=(\S+)n", text).group(1)) * 1e-9
               for name in ("ls45", "lmid", "ls90", "lp45", "lp90")}
    share = two_bit["lmid"] / (two_bit["ls45"] + two_bit["ls90"])
    start = np.array([two_bit["ls45"], share * two_bit["ls45"], share * two_bit["ls90"], two_bit["ls90"],
                      two_bit["lp45"], two_bit["lp90"]])
    rms, il, rl = figures3(start, blocks)
    print(f"2-bit coils with the swap: rms {rms:.2f} deg, il {il:.2f} dB, rl {rl:.1f} dB")

    # Solve the coils alone, since the cores' capacitors are drawn
    def cost3(scaled):
        rms, il, rl = figures3(start * np.exp(scaled), blocks)
        return rms ** 2 + 0.5 * max(0.0, 22 - rl) ** 2 + 0.2 * il ** 2

    scaled = np.zeros(len(start))
    for round_ in range(3):
        scaled = nelder_mead(cost3, scaled, step=0.15 / (round_ + 1), iterations=400)
        values = start * np.exp(scaled)
        rms, il, rl = figures3(values, blocks)
        print(f"round {round_ + 1}: rms {rms:.2f} deg, il {il:.2f} dB, rl {rl:.1f} dB", flush=True)

    print("\n| coil | start | solved |\n|---|---|---|")
    for name, old, new in zip(COILS3, start, values):
        print(f"| {name} | {old * 1e9:.3f} nH | {new * 1e9:.3f} nH |")
    print("\n.param " + " ".join(f"{name}={value * 1e9:.3f}n" for name, value in zip(COILS3, values)))
    print(f"\nrms_phase_error_deg = {rms:.3f}\nil_max_db = {il:.3f}\nrl_min_db = {rl:.2f}")


def main():
    # Extract the switch networks
    cores = {}
    for unit in ("hplp45", "hplp90"):
        cores[unit] = {}
        for state in ("lp", "hp"):
            print(f"extracting {unit} {state} from {core_netlist(unit).relative_to(ROOT)}", flush=True)
            cores[unit][state] = extract(unit, state)

    # Start from the textbook values
    start = np.array(textbook(22.5) + textbook(45) + [0.0])
    start[8] = start[0] + start[4]
    rms, il, rl = figures(start, cores)
    print(f"textbook values with node capacitances: rms {rms:.2f} deg, il {il:.2f} dB, rl {rl:.1f} dB")

    # Solve with the node capacitances in the network
    scaled = np.zeros(len(start))
    for round_ in range(3):
        scaled = nelder_mead(lambda x: cost(x, start, cores), scaled, step=0.15 / (round_ + 1))
        values = start * np.exp(scaled)
        rms, il, rl = figures(values, cores)
        print(f"round {round_ + 1}: rms {rms:.2f} deg, il {il:.2f} dB, rl {rl:.1f} dB", flush=True)

    names = ["LS45", "CS45", "LP45", "CP45", "LS90", "CS90", "LP90", "CP90", "LMID"]
    print("\n| element | textbook | solved | MIM side (um) |\n|---|---|---|---|")
    for name, old, new in zip(names, start, values):
        if name.startswith("C"):
            # Split a capacitor into equal parallel units where one would pass the generator's side
            units = 1
            while np.sqrt(new / units / MIM_CA) - MIM_DW > MIM_SIDE_MAX:
                units += 1
            side = np.sqrt(new / units / MIM_CA) - MIM_DW
            split = f"{units} x " if units > 1 else ""
            print(f"| {name} | {old * 1e12:.3f} pF | {new * 1e12:.3f} pF | {split}{side:.2f} |")
        else:
            print(f"| {name} | {old * 1e9:.3f} nH | {new * 1e9:.3f} nH | |")
    print(f"\nrms_phase_error_deg = {rms:.3f}\nil_max_db = {il:.3f}\nrl_min_db = {rl:.2f}")


if __name__ == "__main__":
    if "--word-bits" in sys.argv and sys.argv[sys.argv.index("--word-bits") + 1:][:1] == ["3"]:
        main3()
    else:
        main()
