#!/usr/bin/env python3
# ============================================================================
# size_ota.py  OTA device sizes from the gm/ID lookup
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lookup  # noqa: E402

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
# Currents at typical: tail 12 uA, output branch 2.1 uA, and 400 nA of trim
# current into each folding node, so each sink carries 6 + 2.1 + 0.4 uA.

TAIL_A    = 12e-6
BRANCH_A  = 2.1e-6
TRIM_A    = 0.4e-6
SINK_A    = TAIL_A / 2 + BRANCH_A + TRIM_A

TARGETS = (
    # devices          type  gm/ID  current     L (um)  reason
    ("xinp xinn",      PMOS, 18.0,  TAIL_A / 2, 1.5,    "gm1 near 108 uS, L for offset and flicker"),
    ("xsinkp xsinkn",  NMOS,  7.5,  SINK_A,     6.0,    "VDSAT 0.23 V for the 0.44 V swing"),
    ("xcasnp xcasnn",  NMOS, 16.0,  BRANCH_A,   4.0,    "VDSAT 0.13 V, L for gain at low output"),
    ("xtopp xtopn",    PMOS,  4.5,  BRANCH_A,   4.0,    "low gm for noise"),
    ("xcaspp xcaspn",  PMOS,  9.5,  BRANCH_A,   1.0,    "bias cascode density, 5 uA in 10u"),
    ("xnec (bias)",    NMOS, 16.0,  5e-6,       4.0,    "replica of the NMOS cascode"),
    ("xne (bias)",     NMOS,  7.5,  5e-6,       6.0,    "replica of the sink"),
)


def main():
    print(f"{'devices':16s} {'type':5s} {'gm/ID':>6s} {'ID (uA)':>8s} {'L (um)':>7s} "
          f"{'W (um)':>8s} {'ng':>3s} {'|VGS|':>6s} {'VDSAT':>6s}  reason")
    for names, device, gm_id, current, length, reason in TARGETS:
        sizing = lookup.size(device, gm_id, current, length)
        print(f"{names:16s} {device[-4:]:5s} {gm_id:6.1f} {current * 1e6:8.2f} {length:7.1f} "
              f"{sizing.w_um:8.2f} {sizing.ng:3d} {sizing.vgs_v:6.3f} {sizing.vdsat_v:6.3f}  {reason}")


if __name__ == "__main__":
    try:
        main()
    except (lookup.TableError, lookup.RangeError) as error:
        sys.exit(f"size_ota: {error}")
