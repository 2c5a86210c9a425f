"""Parameters of the alstherm_afe model from block runs at one corner and temperature."""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ("spice/ptat_bias.sp", "spice/sc_integrator.sp")
PHASES = 6

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

CLOCK_HZ = 50e3
READING_CYCLES = 4092
NOISE_LOW_HZ = 1.0
NOISE_TOP_HZ = 1e9
NOISE_POINTS = 40
CDS_CROSS_HZ = 2e6

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
# capacitor roles in sc_integrator, by the nets each one joins
ROLES = {"cdv": {"sn", "bdv"}, "cbe": {"sn", "bbe"}, "cint": {"ci", "vint"}}

# the model's parameters, in the order of its file
NAMES = ("temperature_c", "vcm_v", "ota_offset_v", "ota_gain", "comparator_offset_v", "cdv_f", "cbe_f", "cint_f",
         "csn_f", "rb_ohm", "bias_dvbe_v", "bias_offset_v", "beta_bias", "mirror_ratio",
         *(f"unit_error{k}" for k in range(PHASES)), "beta_q1", "beta_q5", "emission", "is_q1_a", "is_q5_a",
         "noise_vbe_v", "noise_dvbe_v", "noise_sn_v", "charge_after_dvbe_coulomb", "charge_after_vbe_coulomb",
         "charge_first_coulomb")

# Sanity ranges of the operating point: a false state of the bias once held vcm kilovolts below ground
VCM_RANGE = (0.4, 1.2)
DVBE_RANGE = (0.02, 0.06)
# The model's emitters must land on the block runs' own, well inside the 0.3 C of the agreement row
EMITTER_TOLERANCE = 5e-6
# The bias relation of the model must give the current that the bias PNP carries
BIAS_TOLERANCE = 0.01

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockRunError(RuntimeError):
    """A block run that failed, or whose output can't be read."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path


def corner_from_environment(environ=None):
    environ = os.environ if environ is None else environ
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not environ.get(key)]
    if missing:
        raise BlockRunError(f"{', '.join(missing)} not set: run this inside a signoff command bench")
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BlockRunError(f"the corner's supply or temperature is not a number: {error}") from None
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BlockRunError(f"{path} is missing")
    return Corner(environ["SIGNOFF_CORNER"], vdd, temp, header, netlist)


# SPICE text

def spice_number(text):
    """A SPICE value with its scale suffix (100f, 1.5meg, 2k2 is not taken)."""
    match = re.fullmatch(rf"({NUMBER})([a-zA-Z]*)", text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value, unit = float(match.group(1)), match.group(2).lower()
    for suffix in ("meg", *SUFFIXES):
        if unit.startswith(suffix):
            return value * SUFFIXES[suffix]
    return value


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"a continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    raise ValueError(f"no complete subcircuit {name} in the netlist")


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple
    element: str
    value: float = None

    def path(self, instance):
        """The ngspice name of the capacitor element, inside instance."""
        return f"c.{instance}.{self.element}"


def read_capacitors(text, subckt="sc_integrator"):
    """{role: [Capacitor]} of the integrator: Cdv, Cbe and C_int by their nets, and csn for the rest on sn.

    A kit MIM unit is an instance whose capacitance only ngspice knows at a corner, so its element is the
    kit's inner c1, and its value stays None. A plain capacitor carries its value.
    """
    groups = {role: [] for role in (*ROLES, "csn")}
    for line in subckt_body(text, subckt):
        words = line.split()
        name = words[0].lower()
        if name.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor line {line!r} has no value")
            capacitor = Capacitor(name, (words[1], words[2]), name, spice_number(words[3]))
        elif name.startswith("x") and any(word.lower() in MIM_MODELS for word in words):
            capacitor = Capacitor(name, (words[1], words[2]), f"{name}.c1")
        else:
            continue
        nets = set(capacitor.nodes)
        role = next((role for role, wanted in ROLES.items() if nets == wanted), "csn" if "sn" in nets else None)
        if role:
            groups[role].append(capacitor)
    for role in ROLES:
        if not groups[role]:
            raise ValueError(f"{subckt} has no capacitor between {' and '.join(sorted(ROLES[role]))}")
    return groups


def compose_parents(root=ROOT):
    """ptat_bias and sc_integrator without their children's includes, which signoff's netlist holds."""
    parts = []
    for name in PARENTS:
        path = root / name
        if not path.is_file():
            raise BlockRunError(f"{path} is missing")
        lines = [line for line in path.read_text().splitlines() if not line.lower().startswith(".include")]
        parts.append("\n".join(lines))
    return "\n\n".join(parts) + "\n"


# ngspice

def run_ngspice(folder, name, deck):
    folder = Path(folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BlockRunError("ngspice is not installed")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = ngspice_errors(output)
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise BlockRunError(f"ngspice failed on {name}.sp ({shown}), see {folder / (name + '.log')}")
    return output


# An analysis that fails leaves the last good plot current, and a let after it would read that plot's values.
# Dynamic gmin stepping may fail on the way to a good point, so only the end of an analysis counts.
FAILURES = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|iteration limit reached|no convergence",
                      re.IGNORECASE)


def ngspice_errors(output):
    return [line.strip() for line in output.splitlines() if FAILURES.search(line)]


def printed_values(output):
    """{name: value} of the 'name = number' lines that a deck prints."""
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_@][\w.\[\]@]*)\s*=\s*({NUMBER})\s*", line)
        if match:
            # print names a vector of another plot by that plot's name first (tran18.low)
            name = re.sub(r"^(const|op|tran|ac|dc|noise)\d*\.", "", match.group(1).lower())
            values[name] = float(match.group(2))
    return values


def need(values, name, deck):
    try:
        value = values[name.lower()]
    except KeyError:
        raise BlockRunError(f"{deck} printed no {name}") from None
    if not math.isfinite(value):
        raise BlockRunError(f"{deck} printed {name} = {value}")
    return value


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


# decks

def deck_head(title, corner, folder, parents="parents.sp"):
    return f"""alstherm_dem model parameters: {title}
.include {corner.header}
.include {corner.netlist}
.include {Path(folder) / parents}
"""


def guesses_block(corner, temp):
    """Control lines that select the starting guesses for this supply and temperature."""
    return f"""optran 1 0 0 0 1u 0
let level = @vsup[dc]
if abs(@vguess_vdd[dc] - level) > 1e-6
  echo "Error: no starting guesses for a supply of $&level V"
  quit 1
end
alterparam guess_temp = {temp}
reset
option temp = {temp}
if abs(@vguess_temp[dc] - {temp}) > 1e-9
  echo "Error: the starting guesses are not those of {temp} C"
  quit 1
end
"""


def sanity_block(where):
    """Control lines that stop a run on a wrong supply or a false operating point of the bias."""
    return f"""if abs(v(vdd) - level) > 1e-6
  echo "Error: vdd is not the applied $&level V {where}"
  quit 1
end
let bias_dvbe = v(xbias.qe5) - v(xbias.qb5) - v(xbias.qe1)
if (bias_dvbe < {DVBE_RANGE[0]}) | (bias_dvbe > {DVBE_RANGE[1]}) | (v(vbp) < 0.05) | (v(vcm) < {VCM_RANGE[0]}) | (v(vcm) > {VCM_RANGE[1]})
  echo "Error: false operating point of the bias {where}"
  quit 1
end
"""


def bias_core_lines(phase=0):
    sources = "\n".join(f"vsel{k} seldrv{k} 0 {'{vdd}' if k == phase else 0}" for k in range(PHASES))
    return f""".include {ROOT / 'benches' / 'bias_core.inc'}
.include {ROOT / 'benches' / 'guesses.inc'}
vsup vdd 0 {{vdd}}
{sources}
* input of the noise analyses, joined to nothing else
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k
"""


def xhigh_instances(parents):
    """(instance, node, node) of every res_xhigh_po in ptat_bias."""
    return [(line.split()[0].lower(), line.split()[1], line.split()[2]) for line in subckt_body(parents, "ptat_bias")
            if "sky130_fd_pr__res_xhigh_po" in line.lower()]


# ptat_bias's ports as bias_core.inc joins them
BIAS_PORTS = {"vdd": "vdd", "vss": "0", "ota_out": "vbp", "vbp": "vbp", "vbpc": "vbpc", "nbias": "nbias", "vcm": "vcm"}


def bias_node(net):
    """The voltage of a net of ptat_bias in the decks, an inner net by its path."""
    net = net.lower()
    if net in BIAS_PORTS:
        return "0" if BIAS_PORTS[net] == "0" else f"v({BIAS_PORTS[net]})"
    return f"v(xbias.{net})"


def front_end_deck(corner, temp, folder, parents):
    """Operating points of the bias and core in the six phases, and beta replicas at the core's densities."""
    phases = []
    for phase in range(PHASES):
        switch = "\n".join(f"alter vsel{k} dc={'$&level' if k == phase else 0}" for k in range(PHASES))
        phases.append(f"""{switch}
op
{sanity_block(f'in phase {phase}')}let e1_p{phase} = v(e1)
let e5_p{phase} = v(e5)
let i1_p{phase} = i(vout1)
let i5_p{phase} = i(vout5)
let vcm_p{phase} = v(vcm)
print e1_p{phase} e5_p{phase} i1_p{phase} i5_p{phase} vcm_p{phase}
""")
    resistors = "\n".join(f"let r_{name} = ({bias_node(a)} - {bias_node(b)}) / @r.xbias.{name}.rend1[i]\nprint r_{name}"
                           for name, a, b in xhigh_instances(parents))
    qb1, qb5 = ("q.xbias.xqb1.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "q.xbias.xqb5.qsky130_fd_pr__pnp_05v5_w3p40l3p40")
    return deck_head(f"bias and core at {temp} C", corner, folder) + bias_core_lines() + f"""
* single units at the densities of Q1 and Q5 units, for beta and the emission coefficient
frep1 0 erep1 vout1 0.25
xqrep1 crep1 brep1 erep1 sky130_fd_pr__pnp_05v5_W3p40L3p40
vcrep1 crep1 0 0
vbrep1 brep1 0 0
frep5 0 erep5 vout5 0.25
xqrep5 crep5 brep5 erep5 sky130_fd_pr__pnp_05v5_W3p40L3p40
vcrep5 crep5 0 0
vbrep5 brep5 0 0

.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 gminsteps=0 srcsteps=0

.control
set num_threads=1
set numdgt=12
{guesses_block(corner, temp)}
{''.join(phases)}
* bias and replicas, phase 5
let bias_dvbe_v = v(xbias.qe5) - v(xbias.qb5) - v(xbias.qe1)
let bias_offset_v = v(xbias.tap1) - v(xbias.tap5)
let bias_ie = abs(@{qb1}[ic] + @{qb1}[ib])
let rb_ohm = (v(xbias.rbtop) - v(xbias.qe1)) / bias_ie
let beta_bias = @{qb5}[ic] / @{qb5}[ib]
let rep1_v = v(erep1)
let rep5_v = v(erep5)
let rep1_ic = i(vcrep1)
let rep5_ic = i(vcrep5)
let beta_q1 = i(vcrep1) / i(vbrep1)
let beta_q5 = i(vcrep5) / i(vbrep5)
print bias_dvbe_v bias_offset_v bias_ie rb_ohm beta_bias rep1_v rep5_v rep1_ic rep5_ic beta_q1 beta_q5
{resistors}
.endc
.end
"""


def noisy_xhigh(parents, resistances):
    """ptat_bias with the thermal noise of each res_xhigh_po added back.

    ngspice's res_xhigh_po body is a behavioural resistor and is silent in .noise. Beside each one we place a
    resistor of its value and a VCCS of minus its conductance, which together draw no current and make the
    resistor's 4kT/R.
    """
    added = []
    for name, a, b in xhigh_instances(parents):
        value = resistances[name]
        added += [f"rnoise_{name} {a} {b} {value:.6g}", f"gnoise_{name} {b} {a} {a} {b} {1 / value:.6g}"]
    lines = parents.splitlines()
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends ptat_bias"))
    return "\n".join(lines[:end] + ["* thermal noise of res_xhigh_po for .noise", *added] + lines[end:]) + "\n"


def noise_lines(output, name):
    """A .noise analysis whose spectrum goes to noise_NAME.txt. It leaves the totals' plot current, the
    spectrum's just before it."""
    return f"""noise {output} vnoise_ref dec {NOISE_POINTS} {NOISE_LOW_HZ:.6g} {NOISE_TOP_HZ:.6g}
setplot previous
wrdata noise_{name}.txt onoise_spectrum"""


def read_spectrum(path):
    """(frequency, V2/Hz) of a .noise spectrum that wrdata wrote."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] < 0):
        raise BlockRunError(f"{path} is not a noise spectrum of rising frequencies")
    return data[:, 0], data[:, 1] ** 2


def reading_noise(frequency, density, cycles=READING_CYCLES, clock=CLOCK_HZ):
    """Per-cycle rms that, as white noise, gives the variance that the average over a reading has.

    Up to half the clock, the average of N samples T apart weighs the spectrum by
    |sin(pi f N T) / (N sin(pi f T))|^2, whose lobes are 1/(N T) wide. Noise above half the clock aliases
    and is taken as white from one sample to the next.
    """
    half = clock / 2
    if frequency[0] >= half or frequency[-1] <= half:
        raise BlockRunError("the noise spectrum does not span half the clock")
    step = clock / cycles / 20
    grid = np.arange(frequency[0], half, step)
    phase = np.pi * grid / clock
    weight = (np.sin(cycles * phase) / (cycles * np.sin(phase))) ** 2
    low = np.trapezoid(spectrum_at(frequency, density, grid) * weight, grid)
    high = integrate(frequency, density, half, frequency[-1])
    return math.sqrt(cycles * low + high)


def cds_noise(frequency, first, second, delay=0.5 / CLOCK_HZ):
    """rms of x(t + delay) - x(t), with spectra first and second at the two ends, taken as fully correlated.

    Far above 1/delay the cross term averages out, so it is summed only up to CDS_CROSS_HZ.
    """
    top = min(CDS_CROSS_HZ, frequency[-1])
    grid = np.union1d(np.arange(frequency[0], top, 1 / delay / 40), np.geomspace(frequency[0], top, 2000))
    first_low, second_low = spectrum_at(frequency, first, grid), spectrum_at(frequency, second, grid)
    low = np.trapezoid(first_low + second_low - 2 * np.sqrt(first_low * second_low) * np.cos(2 * np.pi * grid * delay), grid)
    high = integrate(frequency, first + second, top, frequency[-1])
    return math.sqrt(low + high)


def spectrum_at(frequency, density, grid):
    """A spectrum between its points, straight on log-log axes."""
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def integrate(frequency, density, low, high):
    if high <= low:
        return 0.0
    grid = np.geomspace(low, high, 20000)
    return float(np.trapezoid(spectrum_at(frequency, density, grid), grid))


def front_end_noise_deck(corner, temp, folder):
    """Noise spectra of VBE (e5) and dVBE (e5 - e1) in phase 0. dVBE is taken as a difference so that the
    bias's noise, which moves both emitters alike, does not count twice."""
    return deck_head(f"noise of the bias and core at {temp} C", corner, folder, "parents_noise.sp") + \
        bias_core_lines() + f"""
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 gminsteps=0 srcsteps=0

.control
set num_threads=1
set numdgt=12
{guesses_block(corner, temp)}
op
{sanity_block('before the noise analysis')}
{noise_lines('v(e5)', 'vbe')}
{noise_lines('v(e5, e1)', 'dvbe')}
.endc
.end
"""


INTEGRATOR_COPIES = """
* bottom plates on stiff sources at the emitters' values, so that their noise stays with the front end's
ve1q e1q 0 {e1}
ve5q e5q 0 {e5}

* the modulator's vcm decoupling, 2 pF
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* one vcm filter, as in alstherm_afe, with its switch open as in a conversion
xfilter vcm vcm_filtered 0 0 vcm_filter

* phi1: u closes the OTA in unity gain while the bottom plates sample
xint_p1 vdd 0 e1q e5q vcm_filtered nbias vint_p1 vint_p1 sn_p1 ci_p1 vdd 0 vdd 0 vdd 0 0 sc_integrator
xcmp_p1 vdd 0 vint_p1 ci_p1 0 oa_p1 ob_p1 comparator
cw_vint_p1 vint_p1 0 10f

* phi2 after a dVBE transfer: fb closed, both bottom plates on e5, vint held by a 1 GOhm path, as in the stability bench
xint_p2 vdd 0 e1q e5q vcm_filtered nbias vint_p2 vint_p2 sn_p2 ci_p2 0 vdd vdd 0 0 vdd 0 sc_integrator
xcmp_p2 vdd 0 vint_p2 ci_p2 0 oa_p2 ob_p2 comparator
cw_vint_p2 vint_p2 0 10f
vshift_p2 vint_p2 vdc_p2 0
rdc_p2 vdc_p2 sn_p2 1e9
"""

GAIN_STEP = 0.1


def integrator_deck(corner, temp, folder, emitters, capacitors):
    """Offset, DC gain, noise and capacitors of the integrator, on the real bias with its res_xhigh_po noisy."""
    queries = "\n".join(f"print @{capacitor.path('xint_p1')}[capacitance]"
                        for group in capacitors.values() for capacitor in group)
    return deck_head(f"integrator at {temp} C", corner, folder, "parents_noise.sp") + bias_core_lines() + \
        INTEGRATOR_COPIES.format(e1=f"{emitters[0]:.9g}", e5=f"{emitters[1]:.9g}") + f"""
* gmin stepping stays on, as in the stability bench, because the integrator copies have no guesses
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500

.control
set num_threads=1
set numdgt=12
{guesses_block(corner, temp)}
op
{sanity_block('with the integrator')}let ota_offset_v = v(vint_p1) - v(vcm)
print ota_offset_v
{queries}
alter vshift_p2 dc={-GAIN_STEP}
op
let vint_low = v(vint_p2)
let sn_low = v(sn_p2)
print vint_low sn_low
alter vshift_p2 dc={GAIN_STEP}
op
let vint_high = v(vint_p2)
let sn_high = v(sn_p2)
print vint_high sn_high
alter vshift_p2 dc=0
{noise_lines('v(sn_p1)', 'sn1')}
{noise_lines('v(sn_p2)', 'sn2')}
.endc
.end
"""


COMPARATOR_SPAN = 10e-3
COMPARATOR_STEPS = 16


def comparator_deck(corner, temp, common_mode):
    """The comparator alone, one strobe a transient, with inp bisected to the difference where it tips.

    A decision that takes tens of picoseconds to regenerate is only followed with steps of that size, so
    each transient is short and finely stepped. With 2 ns steps over a ramp the decisions near the offset
    came out at random.
    """
    return f"""alstherm_dem model parameters: comparator offset at {temp} C
.include {corner.header}
.include {corner.netlist}
vsup vdd 0 {{vdd}}
vstrobe strobe_source 0 pulse(0 {{vdd}} 5n 1n 1n 1u 2u)
rstrobe strobe_source strobe 1k
vinp inp 0 {common_mode:.9g}
vinn inn 0 {common_mode:.9g}
xcmp vdd 0 inp inn strobe oa ob comparator
cload_oa oa 0 2f
cload_ob ob 0 2f

.control
set num_threads=1
set numdgt=12
option temp = {temp}
let low = {-COMPARATOR_SPAN}
let high = {COMPARATOR_SPAN}
let difference = low
let sides = vector(2)
let side = 0
* both ends first: inn must win at the low end and inp at the high end
repeat {COMPARATOR_STEPS + 2}
  let level = {common_mode:.9g} + difference
  alter vinp dc = $&level
  tran 0.02n 40n 0 0.02n
  let last = length(v(oa)) - 1
  let oa_end = v(oa)[last]
  let ob_end = v(ob)[last]
  if (oa_end > 0.2 * {corner.vdd}) & (oa_end < 0.8 * {corner.vdd})
    echo "Error: the comparator is undecided at $&difference V"
    quit 1
  end
  if abs(oa_end - ob_end) < 0.6 * {corner.vdd}
    echo "Error: the comparator's outputs do not part at $&difference V"
    quit 1
  end
  let inp_wins = oa_end lt ob_end
  if side < 2
    let sides[side] = inp_wins
    let side = side + 1
    let difference = high
    if side = 2
      let difference = (low + high) / 2
    end
  else
    if inp_wins
      let high = difference
    else
      let low = difference
    end
    let difference = (low + high) / 2
  end
end
let inp_wins_low = sides[0]
let inp_wins_high = sides[1]
print inp_wins_low inp_wins_high low high
.endc
.end
"""


def comparator_offset(values):
    """Input-referred offset that makes dv = (inp - inn + offset > 0), from the bisection's bounds."""
    if need(values, "inp_wins_low", "comparator.sp") != 0 or need(values, "inp_wins_high", "comparator.sp") != 1:
        raise BlockRunError(f"the comparator does not tip between {-COMPARATOR_SPAN} and {COMPARATOR_SPAN} V")
    return -(need(values, "low", "comparator.sp") + need(values, "high", "comparator.sp")) / 2


def resistor_noise_deck(corner, temp):
    """One res_high_po and one res_xhigh_po with the added noise, against 4kT/R."""
    return f"""alstherm_dem model parameters: noise of the poly resistors at {temp} C
.include {corner.header}
ihigh 0 high 100n
xhigh high 0 0 sky130_fd_pr__res_high_po w=0.35 l=259
ixhigh 0 xhigh 100n
xxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35
vref ref 0 dc 0 ac 1
rref ref 0 1k

.control
set num_threads=1
set numdgt=12
option temp = {temp}
op
let r_high = v(high) / 100n
let r_xhigh = v(xhigh) / 100n
print r_high r_xhigh
noise v(high) vref lin 2 1000 1001
let noise_high_v = onoise_total
print noise_high_v
.endc
.end
"""


def check_resistor_noise(values, temp):
    """Fail unless res_high_po makes its thermal noise in .noise, so the front end's resistors count."""
    expected = 4 * BOLTZMANN * (temp + KELVIN) * need(values, "r_high", "the resistor noise deck")
    measured = need(values, "noise_high_v", "the resistor noise deck") ** 2
    if not 0.9 < measured / expected < 2.0:
        raise BlockRunError(f"res_high_po made {measured:.3g} V2 in 1 Hz of .noise against 4kTR = {expected:.3g}")
    return measured / expected


# parameters

def fit_core(phases, bias_current, replicas, temp):
    """Unit currents, beta, emission coefficient and saturation currents that reproduce the six phases."""
    e1, e5, units = (np.array([phase[key] for phase in phases]) for key in ("e1", "e5", "i1"))
    if np.any(units <= 0):
        raise BlockRunError(f"a phase measured no current on e1: {units}")
    beta_q1, beta_q5 = replicas["beta_q1"], replicas["beta_q5"]
    thermal = thermal_voltage(temp)
    emission = (replicas["rep5_v"] - replicas["rep1_v"]) / (thermal * math.log(replicas["rep5_ic"] / replicas["rep1_ic"]))
    mean_unit = units.mean()
    collector1 = units * beta_q1 / (beta_q1 + 1)
    collector5 = (units.sum() - units) * beta_q5 / (beta_q5 + 1)
    slope = emission * thermal
    is_q1 = math.exp(np.mean(np.log(collector1) - e1 / slope))
    is_q5 = math.exp(np.mean(np.log(collector5) - e5 / slope))
    model_e1 = slope * np.log(collector1 / is_q1)
    model_e5 = slope * np.log(collector5 / is_q5)
    fitted = {"mirror_ratio": mean_unit / bias_current, "beta_q1": beta_q1, "beta_q5": beta_q5, "emission": emission,
              "is_q1_a": is_q1, "is_q5_a": is_q5}
    fitted |= {f"unit_error{k}": float(units[k] / mean_unit - 1) for k in range(PHASES)}
    error = float(max(np.max(np.abs(model_e1 - e1)), np.max(np.abs(model_e5 - e5))))
    return fitted, error


def block_parameters(corner, temp, folder, root=ROOT):
    """Run the blocks at the corner and temperature in folder, and return the model's parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((root / "benches" / "spiceinit").read_text() + "set numdgt=12\n")
    parents = compose_parents(root)
    (folder / "parents.sp").write_text(parents)
    capacitors = read_capacitors(parents)

    # bias and core
    values = printed_values(run_ngspice(folder, "front_end", front_end_deck(corner, temp, folder, parents)))
    phases = [{key: need(values, f"{key}_p{phase}", "front_end.sp") for key in ("e1", "e5", "i1", "i5", "vcm")}
              for phase in range(PHASES)]
    bias = {key: need(values, key, "front_end.sp") for key in ("bias_dvbe_v", "bias_offset_v", "bias_ie", "rb_ohm",
                                                               "beta_bias")}
    replicas = {key: need(values, key, "front_end.sp") for key in ("rep1_v", "rep5_v", "rep1_ic", "rep5_ic", "beta_q1",
                                                                   "beta_q5")}
    bias_current = (bias["bias_dvbe_v"] + bias["bias_offset_v"]) / bias["rb_ohm"] * (bias["beta_bias"] + 1) / bias["beta_bias"]
    if abs(bias_current / bias["bias_ie"] - 1) > BIAS_TOLERANCE:
        raise BlockRunError(f"the bias relation gives {bias_current:.4g} A, and Q_b1 carries {bias['bias_ie']:.4g} A")
    core, emitter_error = fit_core(phases, bias_current, replicas, temp)
    if emitter_error > EMITTER_TOLERANCE:
        raise BlockRunError(f"the model's emitters miss the block runs' by {emitter_error * 1e6:.2f} uV")
    resistances = {name: need(values, f"r_{name}", "front_end.sp") for name, _, _ in xhigh_instances(parents)}

    # poly resistor noise, then the front end's
    ratio = check_resistor_noise(printed_values(run_ngspice(folder, "resistor_noise", resistor_noise_deck(corner, temp))),
                                 temp)
    (folder / "parents_noise.sp").write_text(noisy_xhigh(parents, resistances))
    run_ngspice(folder, "front_end_noise", front_end_noise_deck(corner, temp, folder))

    # integrator
    emitters = (np.mean([phase["e1"] for phase in phases]), np.mean([phase["e5"] for phase in phases]))
    output = run_ngspice(folder, "integrator", integrator_deck(corner, temp, folder, emitters, capacitors))
    integrator = printed_values(output)
    values_f = {}
    for role, group in capacitors.items():
        values_f[role] = sum(need(integrator, f"@{capacitor.path('xint_p1')}[capacitance]", "integrator.sp")
                             for capacitor in group)
    gain = -(need(integrator, "vint_high", "integrator.sp") - need(integrator, "vint_low", "integrator.sp")) / \
        (need(integrator, "sn_high", "integrator.sp") - need(integrator, "sn_low", "integrator.sp"))
    if not gain > 1:
        raise BlockRunError(f"the integrator OTA's DC gain came out as {gain:.4g}")

    # comparator
    vcm = float(np.mean([phase["vcm"] for phase in phases]))
    ota_offset = need(integrator, "ota_offset_v", "integrator.sp")
    offset = comparator_offset(printed_values(run_ngspice(folder, "comparator",
                                                          comparator_deck(corner, temp, vcm + ota_offset))))

    parameters = {
        "temperature_c": temp, "vcm_v": vcm, "ota_offset_v": ota_offset, "ota_gain": gain,
        "comparator_offset_v": offset, "cdv_f": values_f["cdv"], "cbe_f": values_f["cbe"], "cint_f": values_f["cint"],
        "csn_f": values_f["csn"], "rb_ohm": bias["rb_ohm"], "bias_dvbe_v": bias["bias_dvbe_v"],
        "bias_offset_v": bias["bias_offset_v"], "beta_bias": bias["beta_bias"], **core,
        "noise_vbe_v": reading_noise(*read_spectrum(folder / "noise_vbe.txt")),
        "noise_dvbe_v": reading_noise(*read_spectrum(folder / "noise_dvbe.txt")),
        "noise_sn_v": cds_noise(*read_spectrum(folder / "noise_sn1.txt"), read_spectrum(folder / "noise_sn2.txt")[1]),
    }

    # charge that each transfer leaves for the next cycle, from a transient of the modulator
    from . import transfer_charge  # it builds on this module
    parameters |= transfer_charge.charges(corner, temp, folder, parameters)

    report = {"emitter_fit_error_uv": emitter_error * 1e6, "resistor_noise_ratio": ratio,
              "bias_current_a": bias_current}
    return parameters, report


def write_parameters(path, parameters, source):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"parameters without a value: {', '.join(missing)}")
    lines = [f"# alstherm_afe model parameters, {source}"] + [f"{name} {parameters[name]:.12g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """{name: value} of a parameters file, failing on an unknown, missing, repeated or unparsable name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in NAMES or words[0] in parameters:
            raise ValueError(f"{path}:{number}: {line!r} is not one new model parameter and its value")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: {words[1]!r} is not a number") from None
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"{path} has no value for {', '.join(missing)}")
    return parameters


def model_emitters(parameters):
    """e1 and e5 with each unit on the small PNP, shape (6, points), in the model's order of operations."""
    thermal = BOLTZMANN * (parameters["temperature_c"] + KELVIN) / CHARGE
    bias = (parameters["bias_dvbe_v"] + parameters["bias_offset_v"]) / parameters["rb_ohm"] * \
        (parameters["beta_bias"] + 1.0) / parameters["beta_bias"]
    units = [parameters["mirror_ratio"] * (1.0 + parameters[f"unit_error{unit}"]) * bias for unit in range(PHASES)]
    slope = parameters["emission"] * thermal
    e1, e5 = [], []
    for selected in range(PHASES):
        large = 0.0
        for unit in range(PHASES):
            if unit != selected:
                large = large + units[unit]
        beta_q1, beta_q5 = parameters["beta_q1"], parameters["beta_q5"]
        e1.append(slope * np.log(units[selected] * beta_q1 / (beta_q1 + 1.0) / parameters["is_q1_a"]))
        e5.append(slope * np.log(large * beta_q5 / (beta_q5 + 1.0) / parameters["is_q5_a"]))
    return np.array(e1), np.array(e5)


def make_parameters_file(folder, temp=None, environ=None):
    """The parameters file of the corner in the SIGNOFF_* environment, at temp (default: the corner's)."""
    corner = corner_from_environment(environ)
    temp = corner.temp if temp is None else float(temp)
    folder = Path(folder)
    parameters, report = block_parameters(corner, temp, folder)
    path = folder / "afe_params.txt"
    write_parameters(path, parameters, f"block runs at {corner.name}, {temp:g} C")
    return path, parameters, report


def run_folder(environ=None):
    """The command bench's own folder, which signoff names in SIGNOFF_DIR."""
    environ = os.environ if environ is None else environ
    folder = Path(environ.get("SIGNOFF_DIR", ""))
    if not environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BlockRunError("SIGNOFF_DIR is not a folder: run this inside a signoff command bench")
    return folder


def main():
    """The parameters file alone, in the command bench's own folder, with the block runs' main figures."""
    try:
        folder = run_folder()
        path, parameters, report = make_parameters_file(folder)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1

    print(f"temperature_c = {parameters['temperature_c']:g}")
    print(f"ota_gain = {parameters['ota_gain']:.1f}")
    print(f"comparator_offset_mv = {parameters['comparator_offset_v'] * 1e3:.4f}")
    print(f"mirror_ratio = {parameters['mirror_ratio']:.6f}")
    print(f"emitter_fit_error_uv = {report['emitter_fit_error_uv']:.4f}")
    print(f"parameters file: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
