# ============================================================================
# stress.py  largest gate-oxide voltage of every channel device
# ============================================================================

import re
from pathlib import Path

import numpy as np

from readout import BenchError, command_inputs, figure, kit_root, main_guard, run_ngspice

# SG13G2 Process Specification, sections 2.4 and 2.5: 3.3 V on VGS from these lengths
RATED_LENGTH = {"nmos": 0.6e-6, "pmos": 0.5e-6}
LENGTH_GRAIN = 1e-9
TOP          = "xdut"

# one expanded device line of 'listing expand': number, name, four nodes, model, parameters
DEVICE   = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.I)
LENGTH   = re.compile(r"\bl\s*=\s*(\S+)", re.I)
KIND     = re.compile(r"sg13g2_(hv|lv)_(nmos|pmos)_psp", re.I)
# the kit's poly resistors are OSDI devices too, and have no gate oxide
RESISTOR = re.compile(r":res_(rppd|rsil|rhigh)\b", re.I)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# vdd comes up while vddd is still absent, so the shifters sit in their rest
# state for 10 us. Then one full-scale cycle runs, and one of twice full
# scale for 100 us, which rails the OTA output before the next reset closes
# S1 on it. The run is made once in each range: 10 and 20 nA at 1 pF, 100
# and 200 nA at 10 pF.

DECK = """\
* stress of every channel device over power-up, a nominal and an over-range cycle
.include "{header}"
.include "{netlist}"
.include "{root}/cells/kerint.spice"
.include "{root}/cells/kerint_wires.spice"
.include "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* supplies, vddd 10 us after vdd
vvdd     vdd_src   0         pwl(0 0 1u 0 11u {vdd})
rvdd     vdd_src   vdd       1
cvdd     vdd       0         10n
vvddd    vddd_src  0         pwl(0 0 21u 0 31u {vddd})
rvddd    vddd_src  vddd      1
cvddd    vddd      0         10n

* reference, bias and sensor, rising with vdd
vref     vref_src  0         pwl(0 0 1u 0 11u 1.6)
rref     vref_src  vref      1k
cref     vref      0         100p
ibias    vdd       ibias     pwl(0 0 1u 0 11u 5u)
rbias    vdd       ibias     100meg
vsens    sens_ret  0         pwl(0 0 1u 0 11u 1.6)
rsens    iin       sens_ret  1g
csens    iin       sens_ret  10p
isens    sens_ret  iin       pwl(0 0 35u 0 36u {full_scale} 150u {full_scale} 151u {over_range})

* range pin, static from power-up
vrange   range_src 0         pwl(0 0 21u 0 31u {range_level})
rrange   range_src range10   10k

* phases at vddd through the kit's buffer: reset, 100 us, reset, 100 us, reset
vron     ron_src   0         pwl(0 {vddd} 40u {vddd} 40.002u 0 143.4u 0 143.402u {vddd}
+                                156.2u {vddd} 156.202u 0 259.6u 0 259.602u {vddd})
vshunt   sh_src    0         pwl(0 0 40.2u 0 40.202u {vddd} 143.2u {vddd} 143.202u 0
+                                156.4u 0 156.402u {vddd} 259.4u {vddd} 259.402u 0)
xrron    ron_src   ron_in    0         rppd  w=0.5u  l=2u
xrshunt  sh_src    sh_in     0         rppd  w=0.5u  l=2u
xbron    reset_on  ron_in    vddd      0         sg13g2_buf_1
xbshunt  shunt_on  sh_in     vddd      0         sg13g2_buf_1
xwron    reset_on  0         cparasitic  c=20f
xwshunt  shunt_on  0         cparasitic  c=20f

* trim code 32
rt0      0         t0        10k
rt1      0         t1        10k
rt2      0         t2        10k
rt3      0         t3        10k
rt4      0         t4        10k
rt5      vdd       t5        10k

* channel and ADC load
{top}     vdd vddd 0 iin vref ibias t0 t1 t2 t3 t4 t5 range10 reset_on shunt_on aout  kerint
xadc     aout      0         cap_cmim  w=57.7u  l=57.7u

.control
set num_threads=1
{body}
.endc
.end
"""

LISTING = """\
listing expand
quit 0
"""

TRANSIENT = """\
* a failed operating point must stop the run rather than fall back to a transient
optran 1 1 1 0 10u 0
{saves}
* The step is held to 10 ns. When S1 closes on 10 pF after the railed cycle,
* 20 ns steps stalled the solver at the fast_hot_low crossing.
tran 20n 275u 0 10n
write stress_{range_name}.raw
"""


RANGES = {"1p": 10e-9, "10p": 100e-9}


def deck(header, netlist, root, pdk, vdd, vddd, body, range_name="1p"):
    full_scale = RANGES[range_name]
    return DECK.format(header=header, netlist=netlist, root=root, pdk=pdk, vdd=vdd, vddd=vddd,
                       top=TOP, body=body, full_scale=full_scale, over_range=2 * full_scale,
                       range_level=vddd if range_name == "10p" else 0)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def read_devices(text, top=TOP):
    """MOS devices under top from ngspice's expanded listing: name -> (kind, l, d, g, s)."""
    devices = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        name, drain, gate, source, _bulk, model, rest = match.groups()
        name = name.lower()
        if not name.startswith(f"n.{top}."):
            continue
        kind = KIND.search(model)
        if not kind and RESISTOR.search(model):
            continue
        if not kind:
            raise BenchError(f"device {name} has model {model}, which is no sg13g2 MOS")
        if kind.group(1).lower() != "hv":
            raise BenchError(f"device {name} is a low-voltage device ({model}); the channel is sg13_hv only")
        length = LENGTH.search(rest)
        if not length:
            raise BenchError(f"device {name} has no length in the listing")
        try:
            value = float(length.group(1))
        except ValueError:
            raise BenchError(f"device {name}: length '{length.group(1)}' is not a number") from None
        if not 0 < value < 1e-3:
            raise BenchError(f"device {name}: length {value} m is out of range")
        devices[name] = (kind.group(2).lower(), value, drain.lower(), gate.lower(), source.lower())
    if not devices:
        raise BenchError(f"the listing holds no MOS device under {top}")
    return devices


def nodes_of(devices):
    """Every node that a device terminal touches, ground left out."""
    return sorted({node for _, _, *terminals in devices.values() for node in terminals} - {"0"})


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient, by lower-case name."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise BenchError(f"{path} is missing; the transient did not write it") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is no binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} has no readable variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise BenchError(f"{path} holds complex data, not a transient")
    if len(names) != count or count < 2 or points < 2:
        raise BenchError(f"{path} lists {len(names)} variables where {count} are counted")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BenchError(f"{path} holds {len(body)} bytes of data where {8 * count * points} are expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for column, name in enumerate(names):
        vectors[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = values[:, column]
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path} holds values that are not finite")
    return vectors


def stress(devices, vectors):
    """Largest |VGS| or |VGD| of each device over the whole run."""
    missing = [node for node in nodes_of(devices) if node not in vectors]
    if missing:
        raise BenchError(f"the raw file lacks node {missing[0]} (and {len(missing) - 1} more)")
    length = len(next(iter(vectors.values())))
    ground = np.zeros(length)

    def voltage(node):
        return ground if node == "0" else vectors[node]

    result = {}
    for name, (_, _, drain, gate, source) in devices.items():
        gate_voltage = voltage(gate)
        result[name] = max(np.max(np.abs(gate_voltage - voltage(source))),
                           np.max(np.abs(gate_voltage - voltage(drain))))
    return result


def is_short(kind, length):
    return length < RATED_LENGTH[kind] - LENGTH_GRAIN


def figures(devices, stresses):
    short = [name for name, (kind, length, *_) in devices.items() if is_short(kind, length)]
    worst = max(stresses, key=stresses.get)
    result = {
        "stress_v":       stresses[worst],
        "stress_short_v": max((stresses[name] for name in short), default=0.0),
        "short_devices":  len(short),
        "devices":        len(devices),
    }
    return result, worst


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(argv):
    folder, header, netlist, vdd, vddd = command_inputs("stress")
    pdk  = kit_root()
    root = Path(__file__).resolve().parents[1]

    listing = run_ngspice(folder, "stress_listing", deck(header, netlist, root, pdk, vdd, vddd, LISTING))
    devices = read_devices(listing)
    saves = "\n".join(f"save v({node})" for node in nodes_of(devices))
    stresses = {}
    for range_name in RANGES:
        run_ngspice(folder, f"stress_{range_name}",
                    deck(header, netlist, root, pdk, vdd, vddd, TRANSIENT.format(saves=saves, range_name=range_name),
                         range_name))
        in_range = stress(devices, read_raw(folder / f"stress_{range_name}.raw"))
        figure(f"stress_{range_name}_v", max(in_range.values()))
        for name, value in in_range.items():
            stresses[name] = max(value, stresses.get(name, 0.0))

    result, worst = figures(devices, stresses)
    with open(folder / "stress_devices.txt", "w") as table:
        for name in sorted(stresses, key=stresses.get, reverse=True):
            kind, length, *_ = devices[name]
            table.write(f"{name:60s} {kind}  l={length * 1e6:6.3f}u  {stresses[name]:7.4f} V\n")
    for name, value in result.items():
        figure(name, value)
    print(f"worst device: {worst}")


if __name__ == "__main__":
    main_guard(main)
