# ==============================================================================
# blocks.py  --  block runs that parameterize the converter model
# ==============================================================================
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from papwin import converter, measure, spice
from papwin.converter import BenchError

ROOT = Path(__file__).resolve().parent.parent
RESISTORS = "libs.tech/ngspice/models/resistors_mod.lib"

DRIVE_HZ = measure.DRIVE_HZ
PERIOD_S = measure.PERIOD_S
HARMONICS = np.arange(1, 100, 2)
FREQUENCIES = HARMONICS * DRIVE_HZ
SWEEP = "lin 50 500k 49.5meg"
NOISE_TBRIDGE = 27
NOMINAL_CODE = 1
LF_FREQUENCIES = (100.0, 1000.0)
FLICKER_OFFSET_HZ = 100.0
# well above the comparator's offset in any mismatch sample, so every edge resolves
COMPARATOR_INPUT_V = 0.05
WORKERS = 2

# Leak window, as benches/leak.sp but 8 samples in place of 16
LEAK_FIRST_S = 11.9e-6
LEAK_SAMPLES = 8
LEAK_START_MIN_V = 0.02
LEAK_RESIDUAL_MAX = 0.05
# Mismatch moves integrator1's output common mode up to 31 mV off the replica's
# reference at ss_cold, past the 20 mV that benches/leak.sp allows without
# mismatch. This guard refuses a common-mode loop that does not regulate.
LEAK_OUTPUT_CM_MAX_V = 0.05

# Figures of the model's integrator2 are read where the integrating path
# dominates and where the proportional path dominates.
INTEGRATOR2_W2_HZ = 5e3
INTEGRATOR2_ALPHA2_HZ = 100e3
INTEGRATOR2_SWEEP = "dec 20 1k 10meg"
INTEGRATOR2_POINTS = 81

# Resting levels that seed integrator1's offset servo loop
SEED_VCMI_V = 0.25
SEED_GM_OUT_V = 0.35
SEED_OUT_V = 0.8

# Bounds of a believable result
DRIVER_OHM = (20.0, 5e3)
BIAS_IB1_A = (2e-6, 10e-6)
BIAS_IB2_SHARE = (0.3, 0.5)
BIAS_VCMI_V = (0.15, 0.4)
BRIDGE_NYQUIST_SHARE = (0.5, 1.02)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Blocks:
    harmonics: np.ndarray
    frequencies: np.ndarray
    temperatures: np.ndarray
    codes: np.ndarray
    bridge_y: np.ndarray
    bridge_yout: np.ndarray
    zin: np.ndarray
    tau1_s: float
    a2: float
    w2: float
    alpha2: float
    comparator_delay_s: float
    trigger_delay_s: float
    drive_delay_s: dict
    chopper_delay_s: dict
    nonoverlap_s: float
    noise_total: np.ndarray
    noise_bridge: np.ndarray
    noise_opamp: np.ndarray
    opamp_vnoise_lf: np.ndarray
    noise_lf_freqs: np.ndarray
    flicker_rsil: float
    notes: list = field(default_factory=list)

    def check(self):
        """Raise BenchError on a wrong shape, a NaN, or a value of the wrong sign.
        Every delay and the non-overlap must be positive: an edge that arrives
        before its cause, or clocks that overlap, is a fault."""
        count = len(HARMONICS)
        if not np.array_equal(np.asarray(self.harmonics), HARMONICS):
            raise BenchError("harmonics must be the odd numbers from 1 to 99")
        if not np.allclose(self.frequencies, FREQUENCIES, rtol=1e-9, atol=0):
            raise BenchError("frequencies must be the harmonics times 500 kHz")
        temperatures, codes = np.asarray(self.temperatures), np.asarray(self.codes)
        if temperatures.ndim != 1 or temperatures.size == 0 or codes.ndim != 1 or codes.size == 0:
            raise BenchError("temperatures and codes must be non-empty lists")
        if not set(codes.tolist()) <= {0, 1, 2, 3}:
            raise BenchError(f"trim codes {codes.tolist()} outside 0 to 3")
        shapes = {
            "bridge_y": (codes.size, temperatures.size, count),
            "bridge_yout": (codes.size, temperatures.size, count),
            "zin": (2, count),
            "noise_total": (2, count),
            "noise_bridge": (2, count),
            "noise_opamp": (2, count),
            "opamp_vnoise_lf": (len(LF_FREQUENCIES),),
            "noise_lf_freqs": (len(LF_FREQUENCIES),),
        }
        for name, shape in shapes.items():
            value = np.asarray(getattr(self, name))
            if value.shape != shape:
                raise BenchError(f"{name} has shape {value.shape}, expected {shape}")
            if not np.all(np.isfinite(value)):
                raise BenchError(f"{name} holds a value that is not finite")
        if not np.allclose(self.noise_lf_freqs, LF_FREQUENCIES):
            raise BenchError("noise_lf_freqs must be 100 and 1000 Hz")
        positive = {
            "tau1_s": self.tau1_s, "a2": self.a2, "w2": self.w2, "alpha2": self.alpha2,
            "comparator_delay_s": self.comparator_delay_s, "trigger_delay_s": self.trigger_delay_s,
            "nonoverlap_s": self.nonoverlap_s, "flicker_rsil": self.flicker_rsil,
        }
        for key in ("rise", "fall"):
            positive[f"drive_delay_s[{key}]"] = self.drive_delay_s.get(key, math.nan)
        for key in ("ck_on", "ck_off", "ckb_on", "ckb_off"):
            positive[f"chopper_delay_s[{key}]"] = self.chopper_delay_s.get(key, math.nan)
        for name in ("noise_total", "noise_bridge", "noise_opamp", "opamp_vnoise_lf"):
            positive[name] = float(np.min(getattr(self, name)))
        for name, value in positive.items():
            if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
                raise BenchError(f"{name} is {value}, where only a positive number makes sense")
        if sorted(self.drive_delay_s) != ["fall", "rise"]:
            raise BenchError("drive_delay_s needs exactly rise and fall")
        if sorted(self.chopper_delay_s) != ["ck_off", "ck_on", "ckb_off", "ckb_on"]:
            raise BenchError("chopper_delay_s needs exactly ck_on, ck_off, ckb_on and ckb_off")
        if not self.notes or not all(isinstance(line, str) and line for line in self.notes):
            raise BenchError("notes must be a list of lines")
        return self

    def to_json(self, path):
        record = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray) and np.iscomplexobj(value):
                value = np.stack([value.real, value.imag], axis=-1).tolist()
            elif isinstance(value, np.ndarray):
                value = value.tolist()
            elif isinstance(value, np.floating):
                value = float(value)
            record[item.name] = value
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        record = json.loads(Path(path).read_text())
        names = {item.name for item in fields(cls)}
        if set(record) != names:
            raise BenchError(f"{path}: fields {sorted(set(record) ^ names)} missing or unknown")
        for name in ("bridge_y", "bridge_yout", "zin"):
            pairs = np.asarray(record[name], dtype=float)
            if pairs.ndim < 2 or pairs.shape[-1] != 2:
                raise BenchError(f"{path}: {name} must hold [re, im] pairs")
            record[name] = pairs[..., 0] + 1j * pairs[..., 1]
        for name in ("harmonics", "codes"):
            record[name] = np.asarray(record[name], dtype=int)
        for name in ("frequencies", "temperatures", "noise_total", "noise_bridge", "noise_opamp",
                     "opamp_vnoise_lf", "noise_lf_freqs"):
            record[name] = np.asarray(record[name], dtype=float)
        return cls(**record).check()


# ------------------------------------------------------------------------------
# Echo lines
# ------------------------------------------------------------------------------

def echo_rows(text, tag, keys, values):
    """Rows 'tag key... value...' of a log, by key tuple. Each key must appear
    exactly once, and every row must hold exactly `values` finite numbers."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 1 + keys + values:
            raise BenchError(f"{tag}: {len(words) - 1} fields, expected {keys + values}: {line.strip()[:80]}")
        try:
            key = tuple(float(word) for word in words[1:1 + keys])
            numbers = np.array([float(word) for word in words[1 + keys:]])
        except ValueError:
            raise BenchError(f"{tag}: unreadable line: {line.strip()[:80]}") from None
        if not np.all(np.isfinite(numbers)):
            raise BenchError(f"{tag}: a value that is not finite: {line.strip()[:80]}")
        if key in rows:
            raise BenchError(f"{tag}: {key} appears twice")
        rows[key] = numbers
    return rows


def expect_rows(rows, tag, wanted):
    missing = [key for key in wanted if key not in rows]
    extra = [key for key in rows if key not in wanted]
    if missing or extra:
        raise BenchError(f"{tag}: rows {missing} missing, {extra} unexpected")
    return [rows[key] for key in wanted]


def complex_rows(text, tag, wanted, count):
    """Complex vectors echoed as a '<tag>_re' row and a '<tag>_im' row."""
    keys = len(wanted[0])
    real = expect_rows(echo_rows(text, f"{tag}_re", keys, count), f"{tag}_re", wanted)
    imag = expect_rows(echo_rows(text, f"{tag}_im", keys, count), f"{tag}_im", wanted)
    return np.array([r + 1j * i for r, i in zip(real, imag)])


def scalar_row(text, tag, count):
    rows = echo_rows(text, tag, 0, count)
    if len(rows) != 1:
        raise BenchError(f"{tag}: no result line")
    return rows[()]


def refusals(text):
    return [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("no figure")]


def check_refusals(text, name):
    found = refusals(text)
    if found:
        raise BenchError(f"{name}: {found[0]}")


def check_frequencies(text):
    values = scalar_row(text, "frequencies", len(FREQUENCIES))
    if not np.allclose(values, FREQUENCIES, rtol=1e-5):
        raise BenchError("the AC sweep does not sit on the odd harmonics of 500 kHz")


# ------------------------------------------------------------------------------
# Driver output resistance
# ------------------------------------------------------------------------------

def driver_deck(corner):
    vdd = corner.vdd
    return converter.preamble(corner, "driver output resistance, each output 10 mV off its rail") + f"""
.param tbridge={NOISE_TBRIDGE}
vsup    vdd      0        {vdd}
vinp    inp      0        {vdd}
vinn    inn      0        0
xdriver inp      inn      drvp     drvn     vdd      0        driver
vhigh   drvp     0        {vdd - 0.01}
vlow    drvn     0        0.01
.control
op
let high = i(vhigh)
let low = i(vlow)
echo driver_current $&high $&low
.endc
.end
"""


def parse_driver(text):
    """Pull-up and pull-down resistance from the currents 10 mV off each rail.
    The high output sources current into vhigh, the low one sinks it from vlow."""
    high, low = scalar_row(text, "driver_current", 2)
    if high <= 0 or low >= 0:
        raise BenchError(f"driver currents {high:.3g} A and {low:.3g} A flow the wrong way")
    ohms = (0.01 / high, 0.01 / -low)
    for value in ohms:
        if not DRIVER_OHM[0] <= value <= DRIVER_OHM[1]:
            raise BenchError(f"driver output resistance {value:.1f} ohm outside {DRIVER_OHM}")
    return ohms


# ------------------------------------------------------------------------------
# Bias block
# ------------------------------------------------------------------------------

def bias_block(vdd, ib1="ib", ib2="ib2"):
    """The bias block with en held high through a kit buffer, ib3 tied low as in
    the top level."""
    return f"""* bias block, en held high through a kit buffer
ven      en_src   0        {vdd}
ren      en_src   en_pad   200
xbuf_en  en       en_pad   vdd      0        sg13g2_buf_2
xbias    en       {ib1:<8} {ib2:<8} 0        vcmi     vdd      0        bias
.nodeset v(xbias.ngate)=0.3"""


def bias_load(node):
    """A diode in place of the input mirror of an integrator that the deck leaves out."""
    return f"xmload_{node:<3} {node:<8} {node:<8} vdd      vdd      sg13_lv_pmos w=4u l=1u"


def servo_seeds():
    """Nodesets of every node that integrator1's offset servo loop passes."""
    return f""".nodeset v(servo)=0 v(error)=0 v(holdp)={SEED_VCMI_V} v(holdn)={SEED_VCMI_V}
.nodeset v(inp)={SEED_VCMI_V} v(inn)={SEED_VCMI_V} v(xint1.pa)={SEED_VCMI_V} v(xint1.pb)={SEED_VCMI_V}
.nodeset v(xint1.o1p)={SEED_GM_OUT_V} v(xint1.o1n)={SEED_GM_OUT_V} v(xint1.gp)={SEED_GM_OUT_V} v(xint1.gn)={SEED_GM_OUT_V}
.nodeset v(outp)={SEED_OUT_V} v(outn)={SEED_OUT_V}"""


def bias_deck(corner):
    vdd = corner.vdd
    return converter.preamble(corner, "bias block operating point, outputs on diode loads") + f"""
.param tbridge={NOISE_TBRIDGE}
vdd      vdd      0        {vdd}
{bias_block(vdd, "ib1", "ib2")}
vsense1  load1    ib1      0
vsense2  load2    ib2      0
{bias_load("load1")}
{bias_load("load2")}
.control
op
let values = vector(3)
let values[0] = i(vsense1)
let values[1] = i(vsense2)
let values[2] = v(vcmi)
echo bias_op $&values
.endc
.end
"""


def parse_bias(text):
    """ib1, ib2 and vcmi of the bias block. Both currents flow from the diode
    loads into the bias block's sinks, and ib2 is 2/5 of ib1 by the mirror ratio."""
    ib1, ib2, vcmi = scalar_row(text, "bias_op", 3)
    if not BIAS_IB1_A[0] <= ib1 <= BIAS_IB1_A[1]:
        raise BenchError(f"bias: ib1 of {ib1 * 1e6:.3g} uA outside {BIAS_IB1_A[0] * 1e6:g} to {BIAS_IB1_A[1] * 1e6:g} uA")
    if not BIAS_IB2_SHARE[0] <= ib2 / ib1 <= BIAS_IB2_SHARE[1]:
        raise BenchError(f"bias: ib2 is {ib2 / ib1:.3g} of ib1, outside {BIAS_IB2_SHARE}")
    if not BIAS_VCMI_V[0] <= vcmi <= BIAS_VCMI_V[1]:
        raise BenchError(f"bias: vcmi of {vcmi:.3g} V outside {BIAS_VCMI_V}")
    return float(ib1), float(ib2), float(vcmi)


# ------------------------------------------------------------------------------
# Bridge admittances
# ------------------------------------------------------------------------------

def code_bits(code):
    return code & 1, (code >> 1) & 1


def bridge_deck(corner, temperatures, codes, drive_ohm, reference_code, vcmi):
    vdd = corner.vdd
    loops = []
    for code in codes:
        bit0, bit1 = code_bits(code)
        loops.append(f"""
alterparam trim0 = {bit0}
alterparam trim1 = {bit1}
foreach tb {" ".join(f"{t:g}" for t in temperatures)}
  alterparam tbridge = $tb
  reset
  ac {SWEEP}
  let ydiff = i(vop) - i(von)
  let ycommon = i(vop) + i(von)
  let balance = mag(ycommon[0]) / mag(ydiff[0])
  let yre = real(ydiff)
  let yim = imag(ydiff)
  let yout = (i(vyn) - i(vyp)) / 2
  let yore = real(yout)
  let yoim = imag(yout)
  if balance < 0.01
    echo bridge_y_re {code} $tb $&yre
    echo bridge_y_im {code} $tb $&yim
    echo bridge_yout_re {code} $tb $&yore
    echo bridge_yout_im {code} $tb $&yoim
  else
    echo no figure: bridge current not antisymmetric at code {code}, $tb C
  end
end""")
    bit0, bit1 = code_bits(reference_code)
    return converter.preamble(corner, "bridge admittances at the odd harmonics of 500 kHz") + f"""
.param tbridge={NOISE_TBRIDGE} trim0=0 trim1=0

* short-circuit current per volt of differential drive behind the driver
vdp     src_p    0        dc {vdd / 2} ac 0.5 0
vdn     src_n    0        dc {vdd / 2} ac 0.5 180
rdp     src_p    drv_p    {drive_ohm}
rdn     src_n    drv_n    {drive_ohm}
vop     out_p    0        dc {vcmi}
von     out_n    0        dc {vcmi}
vt0     t0       0        dc {{trim0 * {vdd}}}
vt1     t1       0        dc {{trim1 * {vdd}}}
xy      drv_p    drv_n    out_p    out_n    t0       t1       0        bridge

* output admittance, drive ends at AC ground through the driver
vgp     ground_p 0        dc {vdd / 2}
vgn     ground_n 0        dc {vdd / 2}
rgp     ground_p ends_p   {drive_ohm}
rgn     ground_n ends_n   {drive_ohm}
vyp     yo_p     0        dc {vcmi} ac 0.5 0
vyn     yo_n     0        dc {vcmi} ac 0.5 180
xo      ends_p   ends_n   yo_p     yo_n     t0       t1       0        bridge

.control
{"".join(loops)}

* reference point for the flicker estimate and the noise check
alterparam trim0 = {bit0}
alterparam trim1 = {bit1}
alterparam tbridge = {NOISE_TBRIDGE}
reset
ac {SWEEP}
let hz = real(frequency)
echo frequencies $&hz
let yout = (i(vyn) - i(vyp)) / 2
let yore = real(yout)
let yoim = imag(yout)
echo reference_yout_re $&yore
echo reference_yout_im $&yoim
let drive = 0 - i(vdp)
let arm = v(xy.armp)
let node = v(xy.xp)
let out = i(vop)
let values = vector(8)
let values[0] = real(drive[0])
let values[1] = imag(drive[0])
let values[2] = real(arm[0])
let values[3] = imag(arm[0])
let values[4] = real(node[0])
let values[5] = imag(node[0])
let values[6] = real(out[0])
let values[7] = imag(out[0])
echo reference_arm $&values
.endc
.end
"""


def parse_bridge(text, temperatures, codes):
    check_refusals(text, "bridge")
    check_frequencies(text)
    wanted = [(float(code), float(t)) for code in codes for t in temperatures]
    shape = (len(codes), len(temperatures), len(FREQUENCIES))
    y = complex_rows(text, "bridge_y", wanted, len(FREQUENCIES)).reshape(shape)
    yout = complex_rows(text, "bridge_yout", wanted, len(FREQUENCIES)).reshape(shape)
    reference = complex_rows(text, "reference_yout", [()], len(FREQUENCIES))[0]
    values = scalar_row(text, "reference_arm", 8)
    arm = {"drive": complex(values[0], values[1]), "arm": complex(values[2], values[3]),
           "node": complex(values[4], values[5]), "out": complex(values[6], values[7])}
    if np.any(np.abs(y) == 0) or np.any(np.abs(yout) == 0):
        raise BenchError("bridge: a zero admittance")
    return y, yout, reference, arm


# ------------------------------------------------------------------------------
# Flicker estimate of the bridge resistors
# ------------------------------------------------------------------------------

def kit_flicker(text, device="rsil"):
    """kfn, afn, bfn of a kit resistor, the kappa and ps of its effective length,
    and the width it adds to the drawn one."""
    block = re.search(rf"\.subckt\s+{device}\b(.*?)\.ends\s+{device}", text, re.S | re.I)
    if not block:
        raise BenchError(f"the kit's resistor library holds no {device}")
    values = {}
    for name in ("kfn", "afn", "bfn", "kappa", "ps"):
        found = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", block.group(1))
        if len(found) != 1:
            raise BenchError(f"{device}: {name} found {len(found)} times")
        values[name] = float(found[0])
    found = re.findall(r"\bweff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", block.group(1))
    if len(found) != 1:
        raise BenchError(f"{device}: effective width found {len(found)} times")
    values["dw"] = float(found[0])
    return values


def bridge_resistor(text):
    """Kit device and drawn w, l and b of the bridge's resistors, which must all match."""
    found = set(re.findall(r"^XR\w+\s+\S+\s+\S+\s+\S+\s+(rsil|rppd|rhigh)\s+w=(\S+)\s+l=(\S+)\s+b=(\d+)",
                           text, re.M | re.I))
    if len(found) != 1:
        raise BenchError(f"bridge resistors of {len(found)} kinds and sizes, expected one")
    device, width, length, bends = found.pop()
    scale = {"u": 1e-6, "n": 1e-9}
    return (device.lower(), float(width[:-1]) * scale[width[-1]], float(length[:-1]) * scale[length[-1]],
            int(bends))


def modulation_share(afn):
    """Fundamental of sign(cos) |cos|^(afn/2): the noise amplitude follows |i|^(afn/2),
    so a sinusoidal current of amplitude I puts this share of I^(afn/2) at the drive
    frequency. It is 1 for afn = 2, where the noise is a plain resistance fluctuation."""
    angle = np.linspace(0, math.pi / 2, 20001)
    integrand = np.cos(angle) ** (1 + afn / 2)
    return 4 / math.pi * float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(angle)))


def flicker_density(kit, width_m, length_m, bends, vdd, arm, yout_side):
    """Differential current density at the virtual ground near 500 kHz, offset
    FLICKER_OFFSET_HZ, from the 1/f noise of both resistors of both arms. The
    r3_cmc noise is kfn (|I|/w)^afn w/l / f^bfn with w and l in um; the drive's
    fundamental (4/pi of vdd/2) sets the current, and each resistor's noise
    voltage reaches the virtual ground through the admittance that a voltage in
    series with it sees. In the floating-source convention of noise_total, the
    two sides add in power and are divided by four."""
    weff = width_m + kit["dw"]
    leff = (bends + 1) * length_m + (2 / kit["kappa"] * weff + kit["ps"]) * bends
    w_um, l_um = weff * 1e6, leff * 1e6
    fundamental = 4 / math.pi * vdd / 2
    drive, node, out = arm["drive"] / 0.5, arm["node"] / 0.5, arm["out"] / 0.5
    arm_voltage = 1 - arm["arm"] / 0.5
    series_ohm = abs(arm_voltage / drive)
    out_ohm = abs(node / out)
    for name, ratio in (("series", arm_voltage / drive), ("output", node / out)):
        if abs(ratio.imag) > 0.05 * abs(ratio.real) or ratio.real <= 0:
            raise BenchError(f"the {name} resistor does not look like a resistor: {ratio:.4g} ohm")
    share = modulation_share(kit["afn"])
    side = 0.0
    for current, ohm, transfer in ((fundamental * abs(drive), series_ohm, abs(out)),
                                   (fundamental * abs(out), out_ohm, abs(yout_side))):
        norton = (share ** 2 / 4 * kit["kfn"] * (current / w_um) ** kit["afn"] * w_um / l_um
                  / FLICKER_OFFSET_HZ ** kit["bfn"])
        side += norton * ohm ** 2 * transfer ** 2
    return 2 * side / 4, series_ohm, out_ohm


# ------------------------------------------------------------------------------
# Input impedance and noise at the virtual ground
# ------------------------------------------------------------------------------

BRIDGE_RESISTORS = ("xrseriesp", "xroutp", "xrseriesn", "xroutn")


def island_deck(corner, drive_ohm, code):
    vdd = corner.vdd
    bit0, bit1 = code_bits(code)
    contributions = " + ".join(f"onoise_n.xbridge.{name}.nr1^2" for name in BRIDGE_RESISTORS)
    return converter.preamble(corner, "integrator1 input impedance and noise at the virtual ground") + f"""
.param tbridge={NOISE_TBRIDGE} ckhigh=1 iac=0

* supply, bias and clocks
vdd      vdd      0        {vdd}
{bias_block(vdd)}
{bias_load("ib2")}
vck      ck       0        {{ckhigh * {vdd}}}
vckb     ckb      0        {{(1 - ckhigh) * {vdd}}}
vrst     rst      0        0

* bridge, drive ends through the driver's output resistance
vdrvp    drvp_src 0        {vdd / 2} ac 1
vdrvn    drvn_src 0        {vdd / 2} ac 1 180
rdrvp    drvp_src drvp     {drive_ohm}
rdrvn    drvn_src drvn     {drive_ohm}
vtrim0   trim0    0        {bit0 * vdd}
vtrim1   trim1    0        {bit1 * vdd}
xbridge  drvp     drvn     bridgep  bridgen  trim0    trim1    0        bridge
vsensep  bridgep  inp      0
vsensen  bridgen  inn      0

* integrator and the noise input
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1
iin      inp      inn      dc 0 ac {{iac}}

* Noise is read as the differential voltage across C1, the integrated charge.
* The opamp's voltage noise also reaches the outputs directly, through C1, but
* that part is not integrated and the loop shapes it, so it is left out.
ec1a     c1a      0        xint1.pa outp     1
ec1      c1v      c1a      xint1.pb outn     -1

* DC path for the input island, open at 500 kHz, and the offset servo
rholdp   inp      holdp    100meg
rholdn   inn      holdn    100meg
eerror   error    0        outp     outn     100
rservo   error    servo    1meg
cservo   servo    0        1
eholdp   holdp    vcmi     servo    0        {{ckhigh - 0.5}}
eholdn   holdn    vcmi     servo    0        {{0.5 - ckhigh}}
{servo_seeds()}

.control
foreach state 1 0
  alterparam ckhigh = $state
  alterparam iac = 0
  reset

  * operating point guard
  op
  let cmerror = abs((v(inp) + v(inn)) / 2 - v(vcmi))
  let offset = abs(v(outp) - v(outn))
  set usable = 1
  if cmerror > 0.01
    echo no figure: input common mode off vcmi by $&cmerror V with ck at $state
    set usable = 0
  end
  if offset > 0.01
    echo no figure: differential output off zero by $&offset V with ck at $state
    set usable = 0
  end

  * differential voltage over differential current
  ac {SWEEP}
  let idiff = (i(vsensep) - i(vsensen)) / 2
  let zin = (v(inp) - v(inn)) / idiff
  let zre = real(zin)
  let zim = imag(zin)
  let drive = mag(idiff[0])
  if drive < 1u
    echo no figure: bridge delivers only $&drive A with ck at $state
    set usable = 0
  end
  if $usable eq 1
    echo zin_re $state $&zre
    echo zin_im $state $&zim
  end

  * input-referred noise, and the share of the bridge resistors
  alterparam iac = 1
  reset
  noise v(c1v) iin {SWEEP} 1
  setplot previous
  let hz = real(frequency)
  echo noise_frequencies $state $&hz
  let total = inoise_spectrum^2
  let gain = (onoise_spectrum / inoise_spectrum)^2
  let bridge = ({contributions}) / gain
  let least = vecmin(bridge)
  if least <= 0
    echo no figure: the bridge resistors make no noise with ck at $state
    set usable = 0
  end
  if $usable eq 1
    echo noise_total $state $&total
    echo noise_bridge $state $&bridge
  end
end
.endc
.end
"""


def parse_island(text):
    check_refusals(text, "island")
    states = [(1.0,), (0.0,)]
    for hertz in expect_rows(echo_rows(text, "noise_frequencies", 1, len(FREQUENCIES)), "noise_frequencies", states):
        if not np.allclose(hertz, FREQUENCIES, rtol=1e-5):
            raise BenchError("island: the noise sweep does not sit on the odd harmonics of 500 kHz")
    zin = complex_rows(text, "zin", states, len(FREQUENCIES))
    total = np.array(expect_rows(echo_rows(text, "noise_total", 1, len(FREQUENCIES)), "noise_total", states))
    bridge = np.array(expect_rows(echo_rows(text, "noise_bridge", 1, len(FREQUENCIES)), "noise_bridge", states))
    if np.any(bridge <= 0) or np.any(total <= 0):
        raise BenchError("island: a noise density that is not positive")
    if np.any(bridge >= total):
        raise BenchError("island: the bridge share is not below the total")
    return zin, total, bridge


def nyquist_share(bridge_noise, yout, kelvin):
    """Bridge resistors' noise over 4kT Re(Yout). For a floating source between the
    outputs the bridge's noise is 4kT Re(Yout) in all, the trim switches' share
    included, so the resistors' share must sit a little below one."""
    boltzmann = 1.380649e-23
    expected = 4 * boltzmann * kelvin * np.real(yout)
    if np.any(expected <= 0):
        raise BenchError("the bridge's output conductance is not positive")
    return np.asarray(bridge_noise) / expected


# ------------------------------------------------------------------------------
# Opamp voltage noise at low frequency
# ------------------------------------------------------------------------------

def opamp_noise_deck(corner):
    vdd = corner.vdd
    return converter.preamble(corner, "integrator1 opamp input-referred voltage noise, inputs driven") + f"""
.param tbridge={NOISE_TBRIDGE}
vdd      vdd      0        {vdd}
{bias_block(vdd)}
{bias_load("ib2")}
vck      ck       0        {vdd}
vckb     ckb      0        0
vrst     rst      0        0

* Both inputs are driven, so the loop through C1 is open and the output noise
* over the gain from vin is the opamp's own input-referred noise. The servo in
* series holds the open-loop output at zero against the offset.
vinn     inn      vcmi     0
eservo   mid      inn      servo    0        1
vin      inp      mid      dc 0 ac 1
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1
eerror   error    0        outp     outn     100
rservo   error    servo    1meg
cservo   servo    0        1
.nodeset v(servo)=0 v(error)=0
.nodeset v(xint1.o1p)={SEED_GM_OUT_V} v(xint1.o1n)={SEED_GM_OUT_V} v(xint1.gp)={SEED_GM_OUT_V} v(xint1.gn)={SEED_GM_OUT_V}
.nodeset v(outp)={SEED_OUT_V} v(outn)={SEED_OUT_V}

.control
op
let offset = abs(v(outp) - v(outn))
if offset > 0.01
  echo no figure: differential output off zero by $&offset V
else
  noise v(outp, outn) vin lin 2 {LF_FREQUENCIES[0]:g} {LF_FREQUENCIES[1]:g}
  setplot noise1
  let hz = real(frequency)
  let density = inoise_spectrum^2
  let gain = onoise_spectrum / inoise_spectrum
  echo opamp_frequencies $&hz
  echo opamp_gain $&gain
  echo opamp_vnoise $&density
end
.endc
.end
"""


def parse_opamp_noise(text):
    check_refusals(text, "opamp noise")
    hertz = scalar_row(text, "opamp_frequencies", 2)
    if not np.allclose(hertz, LF_FREQUENCIES):
        raise BenchError(f"opamp noise at {hertz} Hz")
    gain = scalar_row(text, "opamp_gain", 2)
    if np.any(gain < 10):
        raise BenchError(f"opamp gain of only {gain.min():.3g} at low frequency, the loop is not open")
    density = scalar_row(text, "opamp_vnoise", 2)
    if np.any(density <= 0):
        raise BenchError("opamp noise that is not positive")
    return density


# ------------------------------------------------------------------------------
# integrator1 leak under chopping
# ------------------------------------------------------------------------------

def supplies(vdd):
    """Bridge temperature, supply, the bias block and integrator1's reset held low."""
    return f""".param tbridge={NOISE_TBRIDGE}
vdd      vdd      0        {vdd}
{bias_block(vdd)}
{bias_load("ib2")}
vrst     rst      0        0"""


def held_integrator(vdd):
    """integrator1 with its supplies, the bridge's drive ends held and trim code 1,
    and the input island held at vcmi through 100 Mohm, as benches/leak.sp holds it."""
    return f"""* integrator1 as the leak bench holds it, trim code 1
vdrvp    drvp_src 0        {vdd / 2}
vdrvn    drvn_src 0        {vdd / 2}
rdrvp    drvp_src drvp     200
rdrvn    drvn_src drvn     200
vtrim0   trim0    0        {vdd}
vtrim1   trim1    0        0
xbridge  drvp     drvn     inp      inn      trim0    trim1    0        bridge
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1
rholdp   inp      vcmi     100meg
rholdn   inn      vcmi     100meg"""


def leak_deck(corner, sign, samples=LEAK_SAMPLES):
    vdd = corner.vdd
    stop = LEAK_FIRST_S + (samples - 1) * PERIOD_S + 0.05e-6
    return converter.preamble(corner, f"integrator1 leak under chopping, charge sign {sign:+d}") + f"""
{supplies(vdd)}

* chopper clocks, 500 kHz, dem rising at 1 us + k 2 us
vdem     dem_src  0        pulse(0 {vdd} 1u 100p 100p 999.9n 2u)
rdem     dem_src  dem      500
xchopclk dem      ck       ckb      vdd      0        chopclk

{held_integrator(vdd)}

* 4 pC on each C1 from 2 to 4 us
iq       xint1.pa xint1.pb pulse(0 {sign * 2e-6} 2u 10n 10n 2u 1)

.save v(inp) v(inn) v(outp) v(outn) v(vcmi) v(xint1.cmtr)
.control
tran 5n {stop} 0 5n
linearize v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xint1.cmtr)
let vdiff = v(outp) - v(outn)
let incm = (v(inp) + v(inn)) / 2 - v(vcmi)
let outcm = (v(outp) + v(outn)) / 2 - v(xint1.cmtr)
let samples = vector({samples})
let incmworst = 0
let outcmworst = 0
let k = 0
while k < {samples}
  let index = floor(({LEAK_FIRST_S} + k * {PERIOD_S}) / 5n + 0.5)
  let samples[k] = vdiff[index]
  if abs(incm[index]) > incmworst
    let incmworst = abs(incm[index])
  end
  if abs(outcm[index]) > outcmworst
    let outcmworst = abs(outcm[index])
  end
  let k = k + 1
end
let lastfrom = floor(({LEAK_FIRST_S} + {samples - 2} * {PERIOD_S}) / 5n + 0.5)
let lastto = floor(({LEAK_FIRST_S} + {samples - 1} * {PERIOD_S}) / 5n + 0.5)
let ripple = vecmax(vdiff[lastfrom, lastto]) - vecmin(vdiff[lastfrom, lastto])
if incmworst > 0.01
  echo no figure: input common mode off vcmi by $&incmworst V
else
  if outcmworst > {LEAK_OUTPUT_CM_MAX_V}
    echo no figure: output common mode off the CMFB reference by $&outcmworst V
  else
    echo leak_samples $&samples
    echo leak_ripple $&ripple
  end
end
.endc
.end
"""


def parse_leak(text, samples=LEAK_SAMPLES):
    check_refusals(text, "leak")
    return scalar_row(text, "leak_samples", samples), float(scalar_row(text, "leak_ripple", 1)[0])


def leak_time_constant(positive, negative, ripple, period_s=PERIOD_S):
    """Time constant of the half difference of the runs with either sign of charge,
    under the guards of benches/leak.sp."""
    positive, negative = np.asarray(positive, float), np.asarray(negative, float)
    if positive.shape != negative.shape or positive.size < 3:
        raise BenchError("leak: the two runs need the same samples, at least three")
    decay = (positive - negative) / 2
    start, remain = decay[0], decay[-1]
    if start < LEAK_START_MIN_V:
        raise BenchError(f"leak: starting differential output only {start * 1e3:.2f} mV")
    if not np.all(np.diff(decay) < 0):
        raise BenchError("leak: the decay is not monotonic")
    if remain < 2 * ripple:
        raise BenchError(f"leak: {remain * 1e3:.2f} mV left against {ripple * 1e3:.2f} mV of ripple")
    times = np.arange(decay.size) * period_s
    logs = np.log(decay)
    slope, intercept = np.polyfit(times, logs, 1)
    residual = np.max(np.abs(logs - intercept - slope * times))
    if residual > LEAK_RESIDUAL_MAX * abs(logs[0] - logs[-1]):
        raise BenchError("leak: the decay is not exponential")
    return -1 / slope


# ------------------------------------------------------------------------------
# integrator2 gain and integrating path
# ------------------------------------------------------------------------------

def integrator2_deck(corner):
    vdd = corner.vdd
    return converter.preamble(corner, "integrator2 open-loop gain and integrating path") + f"""
.param tbridge={NOISE_TBRIDGE}
vdd      vdd      0        {vdd}
vin2     in2c     0        0.75
vac2p    in2p     mid2p    dc 0 ac 0.5
vac2n    in2n     mid2n    dc 0 ac -0.5
ein2p    mid2p    in2c     servo2   0        -0.5
ein2n    mid2n    in2c     servo2   0        0.5

* offset servo, gone from every frequency of the sweep
eerror2  error2   0        out2p    out2n    100
rservo2  error2   servo2   1g
cservo2  servo2   0        1000
.nodeset v(servo2)=0
vrst2    rst2     0        0
{bias_block(vdd)}
{bias_load("ib")}
xint2    in2p in2n out2p out2n rst2 en ib2 vdd 0 integrator2
cload2p  out2p    0        20f
cload2n  out2n    0        20f

.control
op
let cm2 = (v(out2p) + v(out2n)) / 2
let cm2error = abs(cm2 - 2 * v(vdd) / 3)
if cm2error > 0.02
  echo no figure: integrator2 output common mode $&cm2 V, off its 2/3 vdd reference
else
  ac lin 1 10m 10m
  let gain = (v(out2p) - v(out2n)) / (v(in2p) - v(in2n))
  let values = vector(2)
  let values[0] = real(gain)
  let values[1] = imag(gain)
  echo integrator2_dc $&values
  ac {INTEGRATOR2_SWEEP}
  let hz = real(frequency)
  let gain = (v(out2p) - v(out2n)) / (v(in2p) - v(in2n))
  let gre = real(gain)
  let gim = imag(gain)
  echo integrator2_hz $&hz
  echo integrator2_re $&gre
  echo integrator2_im $&gim
end
.endc
.end
"""


def parse_integrator2(text):
    check_refusals(text, "integrator2")
    dc = scalar_row(text, "integrator2_dc", 2)
    if abs(dc[1]) > 0.01 * abs(dc[0]):
        raise BenchError("integrator2: the gain at 10 mHz is not real, the sweep is above the pole")
    hertz = scalar_row(text, "integrator2_hz", INTEGRATOR2_POINTS)
    real = scalar_row(text, "integrator2_re", INTEGRATOR2_POINTS)
    imag = scalar_row(text, "integrator2_im", INTEGRATOR2_POINTS)
    return float(dc[0]), hertz, real + 1j * imag


def integrator2_figures(dc_gain, hertz, gain, w2_hz=INTEGRATOR2_W2_HZ, alpha2_hz=INTEGRATOR2_ALPHA2_HZ):
    """a2, w2 and alpha2 of A(s) = a0 (1 + s alpha2/w2) / (1 + s a0/w2), the leaky
    integrator with a proportional path. Its pole and zero follow from the
    measured gain at one frequency: w2 is read at w2_hz, where the integrating
    path dominates, and alpha2 at alpha2_hz, where the proportional path does."""
    hertz, gain = np.asarray(hertz, float), np.asarray(gain, complex)
    if abs(dc_gain) < 1:
        raise BenchError(f"integrator2: DC gain {dc_gain:.3g}")

    def pole_zero(at_hz):
        if not hertz[0] <= at_hz <= hertz[-1]:
            raise BenchError(f"integrator2: {at_hz:g} Hz outside the sweep")
        point = np.interp(math.log(at_hz), np.log(hertz), gain.real) + 1j * np.interp(
            math.log(at_hz), np.log(hertz), gain.imag)
        omega = 2 * math.pi * at_hz
        if point.imag == 0:
            raise BenchError("integrator2: no phase shift to read")
        tau_pole = (point.real - dc_gain) / (point.imag * omega)
        tau_zero = (point.imag + point.real * omega * tau_pole) / (dc_gain * omega)
        return tau_pole, tau_zero

    tau_pole, _ = pole_zero(w2_hz)
    pole_high, zero_high = pole_zero(alpha2_hz)
    a2 = abs(dc_gain)
    if tau_pole <= 0 or zero_high <= 0 or pole_high <= 0:
        raise BenchError("integrator2: the gain is not that of a leaky integrator with a proportional path")
    return a2, a2 / tau_pole, a2 * zero_high / pole_high


# ------------------------------------------------------------------------------
# Edges: drive, trigger and comparator
# ------------------------------------------------------------------------------

EDGE_COLUMNS = ("p_drvp", "p_drvn", "bridge_p", "bridge_n", "p_trig", "trig_b", "q", "qb")
CHOPPER_COLUMNS = ("p_dem", "ck", "ckb")


def logic_source(name, node, vdd, start_s, high_s):
    """A logic output of the co-simulation's dac_bridge, 200 ps edges, through 200 ohm."""
    return (f"v{name:<7} l_{name:<6} 0        pulse(0 {vdd} {start_s} 200p 200p {high_s - 200e-12} {PERIOD_S})\n"
            f"r{name:<7} l_{name:<6} {node:<8} 200")


def edges_deck(corner, vcmi):
    vdd = corner.vdd
    half = COMPARATOR_INPUT_V / 2
    return converter.preamble(corner, "drive, trigger and comparator delays") + f"""
.param tbridge={NOISE_TBRIDGE}
vsup     vdd      0        {vdd}

* drive, 0 and 180 degrees, and the trigger at 135 degrees
{logic_source("drvp", "p_drvp", vdd, 0.5e-6, 1e-6)}
{logic_source("drvn", "p_drvn", vdd, 1.5e-6, 1e-6)}
{logic_source("trig", "p_trig", vdd, 1.25e-6, 1e-6)}

* bridge path as in the top level, outputs held at vcmi, trim code 1
xbuf_drvp drvp_b  p_drvp   vdd      0        sg13g2_buf_2
xbuf_drvn drvn_b  p_drvn   vdd      0        sg13g2_buf_2
xdriver  drvp_b   drvn_b   bridge_p bridge_n vdd      0        driver
vtrim0   trim0    0        {vdd}
vtrim1   trim1    0        0
xbridge  bridge_p bridge_n in_p     in_n     trim0    trim1    0        bridge
vinp     in_p     0        {vcmi}
vinn     in_n     0        {vcmi}

* comparator, input of alternating sign through the gm-C output impedance
xbuf_trig trig_b  p_trig   vdd      0        sg13g2_buf_2
vsp      srcp     0        pwl(0 {0.75 + half} 2.9u {0.75 + half} 2.901u {0.75 - half} 4.9u {0.75 - half} 4.901u {0.75 + half})
vsn      srcn     0        pwl(0 {0.75 - half} 2.9u {0.75 - half} 2.901u {0.75 + half} 4.9u {0.75 + half} 4.901u {0.75 - half})
rsp      srcp     cinp     50k
rsn      srcn     cinn     50k
csp      cinp     0        1p
csn      cinn     0        1p
xcomp    cinp     cinn     trig_b   q        qb       vdd      0        comparator
cq       q        0        10f
cqb      qb       0        10f

.control
save {" ".join(f"v({name})" for name in EDGE_COLUMNS)}
tran 10p 7u 0 1n
wrdata edges.txt {" ".join(f"v({name})" for name in EDGE_COLUMNS)}
.endc
.end
"""


def chopper_deck(corner):
    vdd = corner.vdd
    return converter.preamble(corner, "chopper clock delays, loaded by integrator1") + f"""
{supplies(vdd)}

{logic_source("dem", "p_dem", vdd, 1e-6, 1e-6)}
xbuf_dem dem_b    p_dem    vdd      0        sg13g2_buf_2
xchopclk dem_b    ck       ckb      vdd      0        chopclk

{held_integrator(vdd)}

* With the bias block in place the first Newton solve of this operating point
* fails at ss_cold and every gmin and source step after it, and ngspice falls
* back to a transient one. Going straight to gmin stepping converges.
.option noopiter

.control
save {" ".join(f"v({name})" for name in CHOPPER_COLUMNS)}
tran 10p 2.5u 0 1n
wrdata chopper.txt {" ".join(f"v({name})" for name in CHOPPER_COLUMNS)}
.endc
.end
"""


def crossing(time, value, level, direction, after_s):
    """First time after after_s at which value crosses level, rising for direction
    +1 and falling for -1, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise BenchError("a crossing needs a waveform of at least two points")
    side = direction * (value - level) > 0
    found = np.flatnonzero(~side[:-1] & side[1:] & (time[1:] > after_s))
    if found.size == 0:
        raise BenchError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g} after {after_s:g} s")
    k = found[0]
    if value[k + 1] == value[k]:
        return float(time[k + 1])
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def delay(waves, cause, effect, level, cause_direction, effect_direction, after_s):
    start = crossing(waves["time"], waves[cause], level, cause_direction, after_s)
    return crossing(waves["time"], waves[effect], level, effect_direction, start) - start


def edge_delays(waves, vdd):
    """Drive delays in the second period, and the trigger and comparator delays of
    the second and third evaluations, where q toggles. The comparator delay runs
    to the first of q and qb to cross and is the larger of the two evaluations."""
    level = vdd / 2
    drive = {
        "rise": [delay(waves, "p_drvp", "bridge_p", level, 1, 1, 2.4e-6),
                 delay(waves, "p_drvn", "bridge_n", level, 1, 1, 3.4e-6)],
        "fall": [delay(waves, "p_drvp", "bridge_p", level, -1, -1, 3.4e-6),
                 delay(waves, "p_drvn", "bridge_n", level, -1, -1, 4.4e-6)],
    }
    trigger, comparator = [], []
    for start in (3.0e-6, 5.0e-6):
        clock = crossing(waves["time"], waves["trig_b"], level, 1, start)
        trigger.append(clock - crossing(waves["time"], waves["p_trig"], level, 1, start))
        comparator.append(first_output(waves, clock, level))
    return ({key: float(np.mean(values)) for key, values in drive.items()}, float(np.mean(trigger)),
            float(max(comparator)), drive, trigger, comparator)


def first_output(waves, clock, level):
    """Delay from the clock edge to the first of q and qb to cross level, which
    must happen within the clock's high half period."""
    times = []
    for name in ("q", "qb"):
        for direction in (1, -1):
            try:
                times.append(crossing(waves["time"], waves[name], level, direction, clock))
            except BenchError:
                pass
    times = [t for t in times if t < clock + PERIOD_S / 2]
    if not times:
        raise BenchError("the comparator did not toggle within half a period of its clock edge")
    return min(times) - clock


def chopper_delays(waves, vdd):
    """Delays from the dem port to ck and ckb, dem rising at 1 us and falling at
    2 us, and the least of the two gaps between one clock off and the other on."""
    level = vdd / 2
    rising = {"ck_on": delay(waves, "p_dem", "ck", level, 1, 1, 0.9e-6),
              "ckb_off": delay(waves, "p_dem", "ckb", level, 1, -1, 0.9e-6)}
    falling = {"ck_off": delay(waves, "p_dem", "ck", level, -1, -1, 1.9e-6),
               "ckb_on": delay(waves, "p_dem", "ckb", level, -1, 1, 1.9e-6)}
    delays = rising | falling
    gaps = (delays["ck_on"] - delays["ckb_off"], delays["ckb_on"] - delays["ck_off"])
    return delays, least_gap(gaps)


def least_gap(gaps):
    gaps = [float(gap) for gap in gaps]
    if len(gaps) != 2 or not all(math.isfinite(gap) for gap in gaps):
        raise BenchError("two finite gaps are needed")
    return min(gaps)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(folder, name, text, minutes=20):
    place = Path(folder, name)
    place.mkdir(parents=True, exist_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text(text)
    return spice.run(deck, minutes), place


def simulate(corner, folder, temperatures, codes):
    folder = Path(folder)
    temperatures = [float(t) for t in temperatures]
    codes = [int(code) for code in codes]
    if not temperatures or not codes or len(set(codes)) != len(codes) or len(set(temperatures)) != len(temperatures):
        raise BenchError("temperatures and codes must be non-empty lists without repeats")
    reference_code = NOMINAL_CODE if NOMINAL_CODE in codes else codes[0]
    notes = []

    # driver and bias first, since the bridge decks take the driver's resistance and vcmi
    text, _ = run_deck(folder, "driver", driver_deck(corner))
    pull_up, pull_down = parse_driver(text)
    drive_ohm = (pull_up + pull_down) / 2
    notes.append(f"driver output resistance {pull_up:.0f} ohm up, {pull_down:.0f} ohm down (op, outputs 10 mV "
                 f"off their rails); both drive ends take the mean, {drive_ohm:.0f} ohm")
    text, _ = run_deck(folder, "bias", bias_deck(corner))
    ib1, ib2, vcmi = parse_bias(text)
    notes.append(f"bias block: ib1 {ib1 * 1e6:.3f} uA, ib2 {ib2 * 1e6:.3f} uA into diode loads, vcmi {vcmi:.4f} V "
                 "(op, en high through sg13g2_buf_2); it biases every integrator deck, and vcmi holds the bridge "
                 "outputs in the bridge and edge decks")

    jobs = {
        "leak_pos": lambda: run_deck(folder, "leak_pos", leak_deck(corner, 1)),
        "leak_neg": lambda: run_deck(folder, "leak_neg", leak_deck(corner, -1)),
        "island": lambda: run_deck(folder, "island", island_deck(corner, drive_ohm, reference_code)),
        "bridge": lambda: run_deck(folder, "bridge", bridge_deck(corner, temperatures, codes, drive_ohm, reference_code,
                                                              vcmi)),
        "chopper": lambda: run_deck(folder, "chopper", chopper_deck(corner)),
        "edges": lambda: run_deck(folder, "edges", edges_deck(corner, vcmi)),
        "integrator2": lambda: run_deck(folder, "integrator2", integrator2_deck(corner)),
        "opamp": lambda: run_deck(folder, "opamp", opamp_noise_deck(corner)),
    }
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        done = {name: future.result() for name, future in futures.items()}

    # bridge
    y, yout, reference_yout, arm = parse_bridge(done["bridge"][0], temperatures, codes)
    notes.append(f"bridge_y: AC, drive ac 0.5 and -0.5 V behind {drive_ohm:.0f} ohm, outputs held at {vcmi:.4f} V, "
                 "i(out_p) - i(out_n) (current out of the bridge into the held node) per volt of the differential "
                 "source; trise = tbridge - tchip")
    notes.append(f"bridge_yout: AC, outputs driven by +-0.5 V, drive ends at AC ground through {drive_ohm:.0f} ohm, "
                 "half the difference of the currents into outp and outn per volt of outp - outn")

    # island
    zin, total, bridge_noise = parse_island(done["island"][0])
    share = nyquist_share(bridge_noise, reference_yout, NOISE_TBRIDGE + 273.15)
    if np.any(share < BRIDGE_NYQUIST_SHARE[0]) or np.any(share > BRIDGE_NYQUIST_SHARE[1]):
        raise BenchError(f"bridge resistor noise {share.min():.3f} to {share.max():.3f} of 4kT Re(Yout), "
                         f"outside {BRIDGE_NYQUIST_SHARE}")
    notes.append(f"zin: AC, extracted integrator1 held as benches/zin.sp holds it (100 Mohm to a servo), "
                 f"bridge at {NOISE_TBRIDGE} C code {reference_code}, drive ends through {drive_ohm:.0f} ohm, "
                 "v(inp) - v(inn) over half the difference of the bridge currents; row 0 ck high, row 1 ck low")
    notes.append("noise: .noise, floating current source from inp to inn as the input, the differential voltage "
                 "across C1 (the integrated charge) as the output, chopper static; that source carries "
                 "(i_p - i_n) / 2 of a bridge current, half of bridge_y")
    notes.append(f"noise_bridge: per-device .noise contributions of the four rsil bridge resistors, "
                 f"{share.min():.3f} to {share.max():.3f} of 4kT Re(bridge_yout); noise_opamp holds the rest "
                 "(integrator1, trim switches, driver resistance, 100 Mohm holds)")

    # opamp noise at low frequency
    vnoise = parse_opamp_noise(done["opamp"][0])
    notes.append("opamp_vnoise_lf: .noise with both inputs driven (loop through C1 open), ck high, "
                 "v(outp, outn) over the gain from the differential input source")

    # flicker estimate
    device, width, length, bends = bridge_resistor((ROOT / "spice/bridge.sp").read_text())
    kit = kit_flicker(spice.kit_path(RESISTORS).read_text(), device)
    flicker, series_ohm, out_ohm = flicker_density(kit, width, length, bends, corner.vdd, arm, 2 * reference_yout[0])
    notes.append(f"flicker_rsil: estimate, not from .noise; kit {device} kfn {kit['kfn']:g} afn {kit['afn']:g} "
                 f"bfn {kit['bfn']:g}, fundamental of the square drive through each resistor "
                 f"({series_ohm / 1e3:.1f} and {out_ohm / 1e3:.1f} kohm at {NOISE_TBRIDGE} C, code {reference_code}), "
                 f"one sideband at {FLICKER_OFFSET_HZ:g} Hz from 500 kHz, floating-source convention of noise_total")

    # leak
    positive, ripple_pos = parse_leak(done["leak_pos"][0])
    negative, ripple_neg = parse_leak(done["leak_neg"][0])
    tau1 = leak_time_constant(positive, negative, max(ripple_pos, ripple_neg))
    notes.append(f"tau1_s: transient as benches/leak.sp, both charge signs, {LEAK_SAMPLES} samples once a "
                 f"period from {LEAK_FIRST_S * 1e6:g} us in place of 16")

    # integrator2
    dc_gain, hertz, gain = parse_integrator2(done["integrator2"][0])
    a2, w2, alpha2 = integrator2_figures(dc_gain, hertz, gain)
    notes.append(f"a2: AC at 10 mHz as benches/loop.sp; w2 and alpha2 from a leaky integrator with a zero fitted "
                 f"to the AC gain at {INTEGRATOR2_W2_HZ / 1e3:g} kHz and at {INTEGRATOR2_ALPHA2_HZ / 1e3:g} kHz")

    # edges
    waves = converter.read_table(done["edges"][1] / "edges.txt", EDGE_COLUMNS)
    drive, trigger, comparator, drive_each, trigger_each, comparator_each = edge_delays(waves, corner.vdd)
    notes.append("drive_delay_s: transient, port through 200 ohm, sg13g2_buf_2, driver, bridge at vdd/2; mean of "
                 f"drvp and drvn, rise {drive_each['rise'][0] * 1e9:.3f} and {drive_each['rise'][1] * 1e9:.3f} ns, "
                 f"fall {drive_each['fall'][0] * 1e9:.3f} and {drive_each['fall'][1] * 1e9:.3f} ns")
    notes.append(f"trigger_delay_s: rising trig port to the comparator clock at vdd/2, mean of "
                 f"{trigger_each[0] * 1e9:.3f} and {trigger_each[1] * 1e9:.3f} ns")
    notes.append(f"comparator_delay_s: clock at vdd/2 to the first of q and qb at vdd/2, "
                 f"{COMPARATOR_INPUT_V * 1e3:g} mV through 50 kohm and 1 pF, larger of "
                 f"{comparator_each[0] * 1e9:.3f} and {comparator_each[1] * 1e9:.3f} ns")

    # chopper
    waves = converter.read_table(done["chopper"][1] / "chopper.txt", CHOPPER_COLUMNS)
    chopper, nonoverlap = chopper_delays(waves, corner.vdd)
    notes.append("chopper_delay_s: transient, dem port through 200 ohm, sg13g2_buf_2, chopclk, loaded by the "
                 "extracted integrator1; dem rising turns ckb off and ck on")

    return Blocks(
        harmonics=HARMONICS.copy(), frequencies=FREQUENCIES.astype(float), temperatures=np.array(temperatures),
        codes=np.array(codes), bridge_y=y, bridge_yout=yout, zin=zin, tau1_s=float(tau1), a2=float(a2),
        w2=float(w2), alpha2=float(alpha2), comparator_delay_s=comparator, trigger_delay_s=trigger,
        drive_delay_s=drive, chopper_delay_s=chopper, nonoverlap_s=nonoverlap, noise_total=total,
        noise_bridge=bridge_noise, noise_opamp=total - bridge_noise, opamp_vnoise_lf=vnoise,
        noise_lf_freqs=np.array(LF_FREQUENCIES), flicker_rsil=float(flicker), notes=notes,
    ).check()
