#!/usr/bin/env python3
"""Model bench: fit the unit model to the drawn cores and compare."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQS = np.linspace(2.40e9, 2.48e9, 9)
F_RF = 2.44e9
R_DIFF = 100.0
UNITS = ("45", "90")
WORDS = ("00", "01", "10", "11")
WORDS3 = tuple(format(word, "03b") for word in range(8))
JUNCTIONS = [f"xj{k}_{side}" for side in "pn" for k in range(1, 5)]
SWAP_JUNCTIONS = [f"xj{group}{k}_{side}" for group in "ab" for side in "pn" for k in (1, 2)]

# power sweep of one unit: a 0 dBm reference, then steps across the knee
P_REF = 0.0
P_STEPS = (10.0, 13.0, 16.0, 19.0, 22.0)
T_FIRST, T_REF, T_STEP = 10e-9, 30e-9, 80e-9
SAMPLE = 1.0 / (F_RF * 32)
WINDOW_CYCLES = 48
DRIFT_LIMIT_DB = 0.01

# settling of one unit after a control step each way, at a small tone
T_UP, T_DOWN, T_END = 40e-9, 340e-9, 640e-9
P_SETTLE = -10.0
SETTLE_DEG = 2.0

# two tones 1 MHz apart at 2.44 GHz over a 1 us window, at each tone power of P_TONES
# The off switches turn on steeply, so IIP3 falls as the tones rise and the lower figure is kept.
F_TONES = (2.440e9, 2.441e9)
F_PRODUCTS = (2 * F_TONES[0] - F_TONES[1], 2 * F_TONES[1] - F_TONES[0])
P_TONES = (0.0, 10.0)
T_SETTLE, T_WINDOW = 20e-9, 1e-6

# power sweep of the swap, short, since its off paths turn on within a few dB
P_SWAP_STEPS = (12.0, 16.0, 20.0)

# In the 3-bit path unit90 sits behind the longer Lmid half, and its gain still moved by 0.0115 dB
# across the window at 19 dBm after 80 ns, so the 3-bit sweeps hold each step longer.
T_STEP3 = 120e-9


def fail(message):
    print(f"model_bench: {message}", file=sys.stderr)
    sys.exit(1)


def emf(power_dbm):
    """EMF of each side of a 100 ohm differential source of this available power."""
    return math.sqrt(8 * R_DIFF * 1e-3 * 10 ** (power_dbm / 10)) / 2


def rf_ends(source, prefix=""):
    """A source EMF split across two 50 ohm sides, and a 50 ohm load on each output side."""
    return (f"bsp sp 0 v = {source}\nbsn sn 0 v = -v(sp)\n"
            f"rsp sp {prefix}in_p 50\nrsn sn {prefix}in_n 50\n"
            f"rlp {prefix}out_p 0 50\nrln {prefix}out_n 0 50\n")


def sine_source(envelope):
    """A tone at F_RF under an envelope, which is a number or a pwl expression."""
    return f"{envelope} * sin({2 * math.pi * F_RF:.9e}*time)"


def two_tone_source(power):
    """Two equal tones, each of this available power."""
    omega = [2 * math.pi * f for f in F_TONES]
    return f"{emf(power):.8e} * (sin({omega[0]:.10e}*time) + sin({omega[1]:.10e}*time))"


def control(digits, osdi=None):
    """Start of a control section: one thread, and wrdata tables with named columns.

    osdi is a compiled model or a list of them."""
    if isinstance(osdi, (str, Path)):
        osdi = [osdi]
    load = "".join(f"pre_osdi {path}\n" for path in osdi or [])
    return f".control\n{load}set num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt={digits}"


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        fail(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_coils(file, names):
    text = (ROOT / "circuits" / file).read_text()
    values = {}
    for name in names:
        match = re.search(rf"\b{name}=(\S+)", text)
        if not match:
            fail(f"no {name} in circuits/{file}")
        values[name] = spice_number(match.group(1))
    return values


def coil_values(word_bits=2):
    """Coils of each unit, with the middle coil split as the unit benches split it.

    In the 3-bit path the middle coil is already split around the swap, so each unit takes its own
    half and the swap sits between the halves with no coil of its own."""
    if word_bits == 3:
        values = read_coils("clasp_beam_shifter3.spice",
                            ("l3_s45", "l3_mid45", "l3_mid90", "l3_s90", "l3_p45", "l3_p90"))
        return {
            "45": {"ls_in": values["l3_s45"], "ls_out": values["l3_mid45"], "lp": values["l3_p45"]},
            "90": {"ls_in": values["l3_mid90"], "ls_out": values["l3_s90"], "lp": values["l3_p90"]},
            "180": {"ls_in": values["l3_mid45"], "ls_out": values["l3_mid90"]},
        }
    values = read_coils("clasp_beam_shifter.spice", ("ls45", "lmid", "ls90", "lp45", "lp90"))
    share = values["lmid"] / (values["ls45"] + values["ls90"])
    return {
        "45": {"ls_in": values["ls45"], "ls_out": share * values["ls45"], "lp": values["lp45"]},
        "90": {"ls_in": share * values["ls90"], "ls_out": values["ls90"], "lp": values["lp90"]},
    }


class Bench:
    def __init__(self, word_bits=2):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                fail(f"{name} is not set")
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.word_bits = word_bits
        self.words = WORDS3 if word_bits == 3 else WORDS
        self.coils = coil_values(word_bits)
        self.step_time = T_STEP3 if word_bits == 3 else T_STEP
        self.drift = 0.0

        # step ceiling of the transistor transients: one sample, unless signoff sim --at tran_step= sets it
        self.tran_step = spice_number(os.environ.get("SIGNOFF_TRAN_STEP") or f"{SAMPLE:.12e}")

    def head(self, title):
        top = "clasp_beam_shifter3.spice" if self.word_bits == 3 else "clasp_beam_shifter.spice"
        return (f"* {title}\n.include {self.header}\n.include {self.netlist}\n"
                f".include {ROOT}/circuits/{top}\n")

    def junction_fix(self, prefixes, swap_prefixes=()):
        """The kit's pw2dn diode carries a few pico-ohms of rs here, and roundoff across it
        upsets Newton, so rs is set to zero before every analysis."""
        names = " ".join([f"{prefix}.{junction}" for prefix in prefixes for junction in JUNCTIONS]
                         + [f"{prefix}.{junction}" for prefix in swap_prefixes for junction in SWAP_JUNCTIONS])
        return f"foreach junction {names}\n  altermod $junction:diodeint rs=0\nend\n"

    def run(self, name, deck, outputs):
        """Run one deck in the bench folder; every named output must appear."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        print(f"model_bench: running {name}", file=sys.stderr)
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|fatal", text, re.M):
            fail(f"{name} failed, see {log}")
        if re.search(r"unrecognized parameter", text):
            fail(f"{name} passed a parameter that the model does not have, see {log}")
        for output in outputs:
            if not (self.folder / output).is_file():
                fail(f"{name} wrote no {output}")

    def read_table(self, name, columns):
        """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
        path = self.folder / name
        lines = path.read_text().split("\n")
        header = lines[0].split()
        if not header or any(column not in header[1:] for column in columns):
            fail(f"{name} lacks columns {columns}")
        rows = []
        for line in lines[1:]:
            if line.strip():
                try:
                    rows.append([float(field) for field in line.split()])
                except ValueError:
                    fail(f"{name}: cannot read the line {line!r}")
        table = np.array(rows)
        if table.ndim != 2 or table.shape[1] != len(header):
            fail(f"{name}: ragged table")
        result = {column: table[:, header.index(column)] for column in columns}
        result["scale"] = table[:, 0]
        return result

    # transistor runs

    def unit_ports(self, unit):
        coils = self.coils[unit]
        return f"""
vdd vdd 0 {{vdd}}
vb bs 0 {{bit*vdd}}
rb bs b 50
xdrv b g_hp g_lp body vdd 0 bias_driver
xdut xin_p xin_n xout_p xout_n y_p y_n g_hp g_lp body vdd 0
+ pw1_p pw2_p pw3_p pw4_p pw1_n pw2_n pw3_n pw4_n dnw_p dnw_n hplp{unit}
xw pw1_p pw2_p pw3_p pw4_p pw1_n pw2_n pw3_n pw4_n dnw_p dnw_n 0 core_wells
xls_in_p in_p xin_p coil l={coils['ls_in']:.6e}
xls_in_n in_n xin_n coil l={coils['ls_in']:.6e}
xls_out_p xout_p out_p coil l={coils['ls_out']:.6e}
xls_out_n xout_n out_n coil l={coils['ls_out']:.6e}
xlp y_p 0 y_n coil_ct l={coils['lp']:.6e}
"""

    def unit_sparameters(self, unit):
        outputs = [f"unit{unit}_{state}.dat" for state in (0, 1)]
        deck = self.head(f"hplp{unit} S-parameters") + ".param bit=0\n" + self.unit_ports(unit) + f"""
v1 in_p in_n dc 0 ac 1 portnum 1 z0 100
v2 out_p out_n dc 0 ac 1 portnum 2 z0 100
{control(12)}
foreach state 0 1
  alterparam bit=$state
  reset
{self.junction_fix(['xw'])}  sp lin {len(FREQS)} {FREQS[0]} {FREQS[-1]}
  let s21_re = real(S_2_1)
  let s21_im = imag(S_2_1)
  let s11_re = real(S_1_1)
  let s11_im = imag(S_1_1)
  let s22_re = real(S_2_2)
  let s22_im = imag(S_2_2)
  wrdata unit{unit}_{{$state}}.dat s21_re s21_im s11_re s11_im s22_re s22_im
end
.endc
.end
"""
        self.run(f"unit{unit}_sp", deck, outputs)
        data = {}
        for state, name in ((0, "lp"), (1, "hp")):
            table = self.read_table(f"unit{unit}_{state}.dat", ["s21_re", "s21_im", "s11_re", "s11_im", "s22_re", "s22_im"])
            self.check_band(table, f"unit{unit}_{state}.dat")
            data[name] = {key: table[f"{key}_re"] + 1j * table[f"{key}_im"] for key in ("s11", "s21", "s22")}
        return data

    def check_band(self, table, name):
        if table["scale"].size != FREQS.size or np.max(np.abs(table["scale"] - FREQS)) > 1.0:
            fail(f"{name} does not hold the {FREQS.size} band frequencies")

    def rf_path(self, level):
        """Controls through 50 ohm and the transistor RF path; level(unit) is each control's voltage."""
        lines = ["vdd vdd 0 {vdd}"]
        for unit in self.controls():
            lines += [f"vb{unit} b{unit}s 0 {level(unit)}", f"rb{unit} b{unit}s b{unit} 50"]
        cell = "clasp_rf3" if self.word_bits == 3 else "clasp_rf"
        controls = " ".join(f"b{unit}" for unit in self.controls())
        lines.append(f"xdut rf_in_p rf_in_n rf_out_p rf_out_n {controls} vdd 0 {cell}")
        return "\n".join(lines) + "\n"

    def controls(self):
        return UNITS + ("180",) if self.word_bits == 3 else UNITS

    def rf_junction_fix(self):
        swap = ["xdut.xw180"] if self.word_bits == 3 else []
        return self.junction_fix([f"xdut.xw{unit}" for unit in UNITS], swap)

    def cascade_sparameters(self):
        outputs = [f"cascade_{word}.dat" for word in self.words]
        bits = range(len(self.controls()) - 1, -1, -1)
        loops = "".join(f"{'  ' * depth}foreach bit{bit} 0 1\n" for depth, bit in enumerate(bits))
        ends = "".join(f"{'  ' * depth}end\n" for depth in reversed(range(len(bits))))
        settings = "".join(f"    alterparam bit{unit}=$bit{bit}\n" for bit, unit in enumerate(self.controls()))
        name = "".join(f"{{$bit{bit}}}" for bit in bits)
        deck = (self.head(f"RF path S-parameters, {len(self.words)} words")
                + ".param " + " ".join(f"bit{unit}=0" for unit in self.controls()) + "\n"
                + self.rf_path(lambda unit: f"{{bit{unit}*vdd}}") + """\
v1 rf_in_p rf_in_n dc 0 ac 1 portnum 1 z0 100
v2 rf_out_p rf_out_n dc 0 ac 1 portnum 2 z0 100
""" + control(12) + "\n" + loops + settings + "    reset\n" + self.rf_junction_fix()
                + f"""    sp lin {len(FREQS)} {FREQS[0]} {FREQS[-1]}
    let s21_re = real(S_2_1)
    let s21_im = imag(S_2_1)
    wrdata cascade_{name}.dat s21_re s21_im
""" + ends + """.endc
.end
""")
        self.run("cascade_sp", deck, outputs)
        result = {}
        for word in self.words:
            table = self.read_table(f"cascade_{word}.dat", ["s21_re", "s21_im"])
            self.check_band(table, f"cascade_{word}.dat")
            result[word] = table["s21_re"] + 1j * table["s21_im"]
        return result

    def step_plan(self, steps=P_STEPS):
        """Power and window of each step of the sweep."""
        powers = (P_REF,) + tuple(steps)
        window = WINDOW_CYCLES / F_RF
        plan = []
        for index, power in enumerate(powers):
            stop = T_FIRST + T_REF + index * self.step_time
            plan.append((power, stop - window, stop))
        return plan

    def power_sweep(self, unit):
        return self.sweep(f"power{unit}", f"hplp{unit} power sweep", self.unit_ports(unit),
                          self.junction_fix(["xw"]), P_STEPS, ("lp", "hp"))

    def sweep(self, name, title, ports, fix, steps, states):
        """Output tone of a block at each step of the power plan, in both control states."""
        plan = self.step_plan(steps)
        points = ["0", "0", f"{T_FIRST:.4e}", f"{emf(P_REF):.6e}"]
        for index, (power, _, stop) in enumerate(plan):
            points += [f"{stop:.4e}", f"{emf(power):.6e}"]
            if index + 1 < len(plan):
                points += [f"{stop + 1e-9:.4e}", f"{emf(plan[index + 1][0]):.6e}"]
        t_stop = plan[-1][2]
        source = sine_source(f"pwl(time, {', '.join(points)})")
        outputs = [f"{name}_{state}.dat" for state in (0, 1)]
        deck = self.head(title) + ".param bit=0\n" + ports + f"""
{rf_ends(source)}.option method=gear klu bypass=1
.save v(out_p) v(out_n)
{control(10)}
foreach state 0 1
  alterparam bit=$state
  reset
{fix}  tran {SAMPLE:.12e} {t_stop:.6e} 0 {self.tran_step:.12e}
  linearize v(out_p) v(out_n)
  let vout = v(out_p) - v(out_n)
  wrdata {name}_{{$state}}.dat vout
  rusage time
end
.endc
.end
"""
        self.run(name, deck, outputs)
        sweeps = {}
        for bit, state in enumerate(states):
            table = self.read_table(f"{name}_{bit}.dat", ["vout"])
            gains = []
            for power, start, stop in plan:
                mask = (table["scale"] >= start - SAMPLE / 2) & (table["scale"] < stop - SAMPLE / 2)
                samples = table["vout"][mask]
                if samples.size != WINDOW_CYCLES * 32:
                    fail(f"{name}_{bit}.dat: {samples.size} samples in the window at {power} dBm")
                amplitude = model_fit.tone_amplitude(samples, SAMPLE, F_RF)
                gains.append(20 * math.log10(amplitude / (2 * emf(power))))

                # Fail a step whose gain still moves, as the compression bench does.
                drift = model_fit.window_drift_db(samples, SAMPLE, F_RF)
                if abs(drift) > DRIFT_LIMIT_DB:
                    fail(f"{name}_{bit}.dat: gain moves {drift:.4f} dB across the window at "
                         f"{power} dBm, more than {DRIFT_LIMIT_DB} dB")
                self.drift = max(self.drift, abs(drift))
            sweeps[state] = {"emf": [emf(p) for p, _, _ in plan],
                             "compression": [g - gains[0] for g in gains]}
        return sweeps

    def gate_step(self, unit):
        """Gate voltages of both switch groups through a word change each way."""
        return self.gate_edges(f"gate{unit}", f"hplp{unit} gate step", self.unit_ports(unit),
                               self.junction_fix(["xw"]), {"tau_s": "xdut.gs1_p", "tau_p": "xdut.gp1_p"})

    def gate_edges(self, name, title, ports, fix, gates):
        """Time constant of each named gate node, the slower of its two edges."""
        columns = {key: f"gate_{key.split('_', 1)[1]}" for key in gates}
        saves = " ".join(f"v({node})" for node in gates.values())
        lets = "".join(f"let {columns[key]} = v({node})\n" for key, node in gates.items())
        deck = self.head(title) + ports.replace(
            "vb bs 0 {bit*vdd}", "vb bs 0 pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0)") + f"""
rlp out_p 0 50
rln out_n 0 50
rsp in_p 0 50
rsn in_n 0 50
.option method=gear
.save {saves}
""" + control(10) + """
""" + fix + f"""tran 0.1n 410n 0 0.1n
linearize {saves}
{lets}wrdata {name}.dat {" ".join(columns.values())}
.endc
.end
"""
        self.run(name, deck, [f"{name}.dat"])
        table = self.read_table(f"{name}.dat", list(columns.values()))
        taus = {}
        for key, column in columns.items():
            values = []
            for start, stop in ((11e-9, 210e-9), (211e-9, 410e-9)):
                mask = (table["scale"] >= start) & (table["scale"] <= stop)
                values.append(model_fit.rise_time_constant(table["scale"][mask], table[column][mask]))
            taus[key] = max(values)
        return taus

    def swap_ports(self):
        coils = self.coils["180"]
        return f"""
vdd vdd 0 {{vdd}}
vb bs 0 {{bit*vdd}}
rb bs b 50
xdrv b g_hp g_lp body vdd 0 bias_driver
xdut c1_p c1_n c2_p c2_n g_hp g_lp body vdd 0
+ pwa1_p pwa2_p pwa1_n pwa2_n pwb1_p pwb2_p pwb1_n pwb2_n dnw cross180
xw pwa1_p pwa2_p pwa1_n pwa2_n pwb1_p pwb2_p pwb1_n pwb2_n dnw 0 swap_wells
xl_in_p in_p c1_p coil l={coils['ls_in']:.6e}
xl_in_n in_n c1_n coil l={coils['ls_in']:.6e}
xl_out_p c2_p out_p coil l={coils['ls_out']:.6e}
xl_out_n c2_n out_n coil l={coils['ls_out']:.6e}
"""

    def swap_sparameters(self):
        """Single-ended 4-port of the swap between its coils, in_p, in_n, out_p, out_n, each state.

        Single-ended ports give the differential S-parameters and also the common-mode transfer that
        sets the paths' capacitance."""
        ports = ("in_p", "in_n", "out_p", "out_n")
        entries = [(i, j) for i in range(1, 5) for j in range(1, 5)]
        columns = [f"s{i}{j}_{part}" for i, j in entries for part in ("re", "im")]
        lets = "".join(f"  let s{i}{j}_re = real(S_{i}_{j})\n  let s{i}{j}_im = imag(S_{i}_{j})\n"
                       for i, j in entries)
        sources = "".join(f"v{k} {port} 0 dc 0 ac 1 portnum {k} z0 50\n" for k, port in enumerate(ports, 1))
        outputs = [f"swap_{bit}.dat" for bit in (0, 1)]
        deck = self.head("cross180 S-parameters") + ".param bit=0\n" + self.swap_ports() + sources + f"""\
{control(12)}
foreach state 0 1
  alterparam bit=$state
  reset
{self.junction_fix([], ['xw'])}  sp lin {len(FREQS)} {FREQS[0]} {FREQS[-1]}
{lets}  wrdata swap_{{$state}}.dat {" ".join(columns)}
end
.endc
.end
"""
        self.run("swap_sp", deck, outputs)
        matrices = {}
        for bit, state in enumerate(("straight", "cross")):
            table = self.read_table(f"swap_{bit}.dat", columns)
            self.check_band(table, f"swap_{bit}.dat")
            matrix = np.empty((FREQS.size, 4, 4), dtype=complex)
            for i, j in entries:
                matrix[:, i - 1, j - 1] = table[f"s{i}{j}_re"] + 1j * table[f"s{i}{j}_im"]
            matrices[state] = matrix
        return matrices

    def swap_power_sweep(self):
        return self.sweep("swap_power", "cross180 power sweep", self.swap_ports(),
                          self.junction_fix([], ["xw"]), P_SWAP_STEPS, ("straight", "cross"))

    def swap_gate_step(self):
        gates = {"tau_straight": "xdut.ga1_p", "tau_cross": "xdut.gb1_p"}
        return self.gate_edges("swap_gate", "cross180 gate step", self.swap_ports(),
                               self.junction_fix([], ["xw"]), gates)

    def gate_sweep(self):
        """Conductance of the hplp45 series pair against its gate voltage.

        The gates, body and ports are held by ideal sources, because this DC sweep reads the
        switches alone, without the driver or the network."""
        deck = self.head("series switch conductance") + f"""
vdd vdd 0 {{vdd}}
vg g_lp 0 0
vhp g_hp 0 0
vbody body 0 0
xdut xin_p xin_n xout_p xout_n y_p y_n g_hp g_lp body vdd 0
+ pw1_p pw2_p pw3_p pw4_p pw1_n pw2_n pw3_n pw4_n dnw_p dnw_n hplp45
xw pw1_p pw2_p pw3_p pw4_p pw1_n pw2_n pw3_n pw4_n dnw_p dnw_n 0 core_wells
vprobe xin_p xout_p dc 10m
rin_n xin_n 0 1
rout_n xout_n 0 1
ry_p y_p 0 1
ry_n y_n 0 1
{control(10)}
{self.junction_fix(['xw'])}dc vg 0 {self.vdd} {self.vdd / 36:.6f}
let conductance = -i(vprobe) / 10m
wrdata gate_sweep.dat conductance
.endc
.end
"""
        self.run("gate_sweep", deck, ["gate_sweep.dat"])
        table = self.read_table("gate_sweep.dat", ["conductance"])
        conductance = table["conductance"]
        return model_fit.fit_threshold(table["scale"], conductance - conductance[0], self.vdd)

    def settling_plan(self):
        """Control steps of the settling runs: up at T_UP, down at T_DOWN, end at T_END."""
        return (f"pwl(0 0 {T_UP:.4e} 0 {T_UP + 1e-9:.4e} {self.vdd} "
                f"{T_DOWN:.4e} {self.vdd} {T_DOWN + 1e-9:.4e} 0)")

    def settling(self, name, samples_file):
        """Time for the output phase to settle within 2 deg after each control step."""
        table = self.read_table(samples_file, ["vout"])
        times = {}
        for edge, start, stop in (("up", T_UP, T_DOWN), ("down", T_DOWN, T_END)):
            mask = (table["scale"] >= start - 20e-9 - SAMPLE / 2) & (table["scale"] < stop - SAMPLE / 2)
            mids, phases = model_fit.cycle_phases(table["vout"][mask], SAMPLE, F_RF)
            times[edge] = model_fit.settle_time(mids, phases, 20e-9, SETTLE_DEG)
        return times

    def unit_settling(self, unit):
        deck = self.head(f"hplp{unit} settling") + self.unit_ports(unit).replace(
            "vb bs 0 {bit*vdd}", f"vb bs 0 {self.settling_plan()}") + f"""
{rf_ends(sine_source(f'{emf(P_SETTLE):.6e}'))}.option method=gear klu bypass=1
.save v(out_p) v(out_n)
{control(10)}
{self.junction_fix(['xw'])}tran {SAMPLE:.12e} {T_END:.6e} 0 {self.tran_step:.12e}
linearize v(out_p) v(out_n)
let vout = v(out_p) - v(out_n)
wrdata settle{unit}.dat vout
rusage time
.endc
.end
"""
        self.run(f"settle{unit}", deck, [f"settle{unit}.dat"])
        return self.settling(f"settle{unit}", f"settle{unit}.dat")

    def model_settling(self, osdi, parameters, unit):
        cards = self.model_cards(parameters)
        deck = f"""* model settling, unit {unit}
vb b 0 {self.settling_plan()}
n1 in_p in_n out_p out_n b 0 unit{unit}
{cards}
{rf_ends(sine_source(f'{emf(P_SETTLE):.6e}'))}.save v(out_p) v(out_n)
{control(10, osdi)}
tran {SAMPLE:.12e} {T_END:.6e} 0 {SAMPLE / 2:.12e}
linearize v(out_p) v(out_n)
let vout = v(out_p) - v(out_n)
wrdata model_settle{unit}.dat vout
.endc
.end
"""
        self.run(f"model_settle{unit}", deck, [f"model_settle{unit}.dat"])
        return self.settling(f"model_settle{unit}", f"model_settle{unit}.dat")

    def cascade_two_tone(self, word, power):
        """IIP3 of the transistors on one word, for the long records only."""
        name = f"transistor_tone_{word}_{power:g}"
        path = self.rf_path(lambda unit: self.word_level(word, unit))
        deck = self.head("RF path two-tone") + "\n" + path + f"""\
{rf_ends(two_tone_source(power), "rf_")}.option method=gear klu bypass=1
.save v(rf_out_p) v(rf_out_n)
{control(12)}
{self.rf_junction_fix()}tran {SAMPLE:.12e} {T_SETTLE + T_WINDOW:.6e} {T_SETTLE:.6e} {SAMPLE / 4:.12e}
linearize v(rf_out_p) v(rf_out_n)
let vout = v(rf_out_p) - v(rf_out_n)
wrdata {name}.dat vout
rusage time
.endc
.end
"""
        self.run(name, deck, [f"{name}.dat"])
        return self.two_tone_iip3(f"{name}.dat", power)

    def word_level(self, word, unit):
        """Control voltage of one unit for a word written most significant bit first."""
        return int(word[-1 - self.controls().index(unit)]) * self.vdd

    def two_tone_iip3(self, name, power):
        table = self.read_table(name, ["vout"])
        samples = table["vout"][table["scale"] >= T_SETTLE - SAMPLE / 2]
        count = int(round(T_WINDOW / SAMPLE))
        if samples.size < count:
            fail(f"{name}: {samples.size} samples, {count} needed")
        samples = samples[:count]
        tones = [model_fit.tone_amplitude(samples, SAMPLE, f) for f in F_TONES]
        products = [model_fit.tone_amplitude(samples, SAMPLE, f) for f in F_PRODUCTS]
        return model_fit.iip3_dbm(power, tones, products, R_DIFF)

    # model runs

    def compile_model(self):
        """Compiled models for this variant: the HP/LP unit, and the swap in the 3-bit path."""
        sources = ["hplp_unit"] + (["cross_unit"] if self.word_bits == 3 else [])
        compiled = []
        for source in sources:
            osdi = self.folder / f"{source}.osdi"
            result = subprocess.run(["openvaf", str(ROOT / "model" / f"{source}.va"), "-o", str(osdi)],
                                    capture_output=True, text=True)
            if result.returncode != 0 or not osdi.is_file():
                fail(f"openvaf failed: {result.stdout}{result.stderr}")
            compiled.append(osdi)
        return compiled

    def model_cards(self, parameters):
        cards = []
        for unit in UNITS:
            values = dict(parameters[unit], vdd=self.vdd, **self.coils[unit])
            fields = " ".join(f"{name}={value:.8e}" for name, value in sorted(values.items()))
            cards.append(f".model unit{unit} hplp_unit {fields}")
        if self.word_bits == 3:
            values = dict(parameters["180"], vdd=self.vdd)
            fields = " ".join(f"{name}={value:.8e}" for name, value in sorted(values.items()))
            cards.append(f".model swap180 cross_unit {fields}")
        return "\n".join(cards)

    def model_head(self, title, parameters, word):
        if self.word_bits == 3:
            path = """n45 rf_in_p rf_in_n c1_p c1_n b45 0 unit45
n180 c1_p c1_n c2_p c2_n b180 0 swap180
n90 c2_p c2_n rf_out_p rf_out_n b90 0 unit90"""
        else:
            path = """n45 rf_in_p rf_in_n mid_p mid_n b45 0 unit45
n90 mid_p mid_n rf_out_p rf_out_n b90 0 unit90"""
        controls = "\n".join(f"vb{unit} b{unit} 0 {self.word_level(word, unit)}" for unit in self.controls())
        return f"""* {title}
.param vdd={self.vdd}
{controls}
{path}
{self.model_cards(parameters)}
"""

    def model_cascade(self, osdi, parameters):
        result = {}
        for word in self.words:
            deck = self.model_head("model cascade S-parameters", parameters, word) + f"""
v1 rf_in_p rf_in_n dc 0 ac 1 portnum 1 z0 100
v2 rf_out_p rf_out_n dc 0 ac 1 portnum 2 z0 100
{control(12, osdi)}
sp lin {len(FREQS)} {FREQS[0]} {FREQS[-1]}
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
wrdata model_{word}.dat s21_re s21_im
.endc
.end
"""
            self.run(f"model_sp_{word}", deck, [f"model_{word}.dat"])
            table = self.read_table(f"model_{word}.dat", ["s21_re", "s21_im"])
            self.check_band(table, f"model_{word}.dat")
            result[word] = table["s21_re"] + 1j * table["s21_im"]
        return result

    def model_two_tone(self, osdi, parameters, word, power):
        t_stop = T_SETTLE + T_WINDOW
        deck = self.model_head("model two-tone", parameters, word) + f"""
{rf_ends(two_tone_source(power), "rf_")}.option reltol=1e-4 abstol=1e-15 vntol=1e-9
.save v(rf_out_p) v(rf_out_n)
{control(12, osdi)}
tran {SAMPLE:.12e} {t_stop:.6e} {T_SETTLE:.6e} {SAMPLE / 4:.12e}
linearize v(rf_out_p) v(rf_out_n)
let vout = v(rf_out_p) - v(rf_out_n)
wrdata tone_{word}_{power:g}.dat vout
.endc
.end
"""
        name = f"tone_{word}_{power:g}"
        self.run(f"model_{name}", deck, [f"{name}.dat"])
        return self.two_tone_iip3(f"{name}.dat", power)


def fit_units(bench, threshold, figures):
    """Fit both HP/LP units to their block runs."""
    parameters = {}
    for unit in UNITS:
        data = bench.unit_sparameters(unit)
        values, fit_phase = model_fit.fit_linear(data, bench.coils[unit], FREQS)
        sweeps = bench.power_sweep(unit)
        odd = {}
        for state, suffix in (("hp", "s"), ("lp", "p")):
            turn_on, rms = model_fit.fit_turn_on(values, bench.coils[unit], state, F_RF,
                                                 sweeps[state]["emf"], sweeps[state]["compression"])
            for name, value in zip(("gon", "von", "vsm"), turn_on):
                odd[f"{name}_{suffix}"] = value
            figures[f"fit{unit}_{state}_compression_rms_db"] = rms
        parameters[unit] = dict(values, **odd, **threshold, **bench.gate_step(unit))
        figures[f"fit{unit}_phase_deg"] = fit_phase
        print(f"model_bench: hplp{unit} " + " ".join(f"{k}={v:.4g}" for k, v in sorted(parameters[unit].items())),
              file=sys.stderr)
    return parameters


def fit_swap(bench, threshold, figures):
    """Fit the swap to its block runs. Its gates are fed as the cores' are, so it takes their threshold."""
    coils = bench.coils["180"]
    matrices = bench.swap_sparameters()
    data = {state: model_fit.mixed_mode(matrix) for state, matrix in matrices.items()}
    path_sum = float(np.mean([model_fit.path_capacitance(matrix, coils, FREQS) for matrix in matrices.values()]))
    values, fit_phase = model_fit.fit_swap(data, coils, FREQS, path_sum)

    # The sweep's EMF is per side and the swap fit takes the differential EMF.
    sweeps = bench.swap_power_sweep()
    odd = {}
    for state, off_path in (("straight", "cross"), ("cross", "straight")):
        emfs = [2 * value for value in sweeps[state]["emf"]]
        turn_on, rms = model_fit.fit_swap_turn_on(values, coils, state, F_RF, emfs, sweeps[state]["compression"])
        for name, value in zip(("gon", "von", "vsm"), turn_on):
            odd[f"{name}_{off_path}"] = value
        figures[f"fit180_{state}_compression_rms_db"] = rms
        figures[f"swap_{state}_compression_db"] = sweeps[state]["compression"][-1]
    parameters = dict(values, **odd, **threshold, **bench.swap_gate_step())
    figures["fit180_phase_deg"] = fit_phase
    print("model_bench: cross180 " + " ".join(f"{k}={v:.4g}" for k, v in sorted(parameters.items())),
          file=sys.stderr)
    return parameters


def main():
    parser = argparse.ArgumentParser(
        description="Fit the unit models at the corner and compare them with the transistors.")
    parser.add_argument("--word-bits", type=int, choices=(2, 3), default=2,
                        help="2 for the 2-bit path, 3 for the path with the polarity swap")
    arguments = parser.parse_args()
    bench = Bench(arguments.word_bits)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model_bench: {bench.word_bits}-bit path, corner {corner}, vdd {bench.vdd} V, "
          f"transistor transients at {bench.tran_step * 1e12:.3g} ps", file=sys.stderr)

    # fit each unit to its block runs
    figures = {}
    threshold = bench.gate_sweep()
    parameters = fit_units(bench, threshold, figures)
    if bench.word_bits == 3:
        parameters["180"] = fit_swap(bench, threshold, figures)

    # write the fitted cards for use in other decks
    if bench.word_bits == 3:
        cards, title = bench.folder / "clasp_units3.spice", "HP/LP and swap unit model cards"
    else:
        cards, title = bench.folder / "hplp_units.spice", "HP/LP unit model cards"
    cards.write_text(f"* {title} fitted at {corner} by model/model_bench.py\n"
                     + bench.model_cards(parameters) + "\n")

    # compare the model cascade with the transistors
    transistors = bench.cascade_sparameters()
    osdi = bench.compile_model()
    model = bench.model_cascade(osdi, parameters)
    deltas = {word: float(np.max(np.abs(model_fit.phase_difference(model[word], transistors[word]))))
              for word in bench.words}
    _, phase_delta = model_fit.worst(deltas, "max")

    # two tones on each word, at each tone power
    # The eight words take the upper tone power alone, to save CPU. IIP3 falls as the tones rise, and a
    # tt run of the eight words at both powers read 11 to 14 dB higher at 0 dBm on every word.
    tones = P_TONES if bench.word_bits == 2 else P_TONES[-1:]
    iip3 = {}
    for word in bench.words:
        for power in tones:
            figures[f"iip3_{word}_tone{power:g}_dbm"] = bench.model_two_tone(osdi, parameters, word, power)
        iip3[word] = min(figures[f"iip3_{word}_tone{power:g}_dbm"] for power in tones)
    worst_word, worst_iip3 = model_fit.worst(iip3, "min")

    # settling after a control step, model against transistors
    for unit in UNITS:
        transistor = bench.unit_settling(unit)
        model_times = bench.model_settling(osdi, parameters, unit)
        for edge in ("up", "down"):
            figures[f"settle{unit}_{edge}_ns"] = transistor[edge] * 1e9
            figures[f"model_settle{unit}_{edge}_ns"] = model_times[edge] * 1e9

    for word in bench.words:
        print(f"phase_delta_{word}_deg = {deltas[word]:.4f}")
        print(f"iip3_{word}_dbm = {iip3[word]:.3f}")
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.4f}")
    print(f"sweep_drift_db = {bench.drift:.4f}")
    print(f"iip3_worst_word = {int(worst_word, 2)}")
    print(f"phase_delta_deg = {phase_delta:.4f}")
    print(f"iip3_dbm = {worst_iip3:.3f}")

    # CPU of the bench and its simulations
    usage = os.times()
    cpu = usage.user + usage.system + usage.children_user + usage.children_system
    print(f"model_bench: {cpu:.0f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except model_fit.FitError as error:
        fail(str(error))
