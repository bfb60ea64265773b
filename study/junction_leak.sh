#!/usr/bin/env bash
# Junction leakage of one HV NMOS diffusion held at VCM, at the five process corners and 27 C.
# Usage: study/junction_leak.sh [WIDTH [LENGTH]], in SPICE units; 4u and 0.5u by default.
# The leak bench's sum_leak_fa is checked against this figure times the number of
# diffusions on the summing node (tests/test_leak.py).
set -euo pipefail
export PDK=ihp-sg13g2
width="${1:-4u}"
length="${2:-0.5u}"
models="${PDK_ROOT:-/opt/pdk}/$PDK/libs.tech/ngspice"
[ -d "$models/models" ] || { echo "junction_leak: the kit's models are missing under $models" >&2; exit 1; }
run="$(mktemp -d)"
trap 'rm -rf "$run"' EXIT

for corner in tt ss ff sf fs; do
    mkdir "$run/$corner"
    printf 'set num_threads=1\nosdi %s/osdi/psp103.osdi\n' "$models" > "$run/$corner/.spiceinit"

    # gmin alone would put 1 pA across each junction
    cat > "$run/$corner/leak.sp" <<DECK
Junction leakage of one $width HV NMOS diffusion at VCM
.lib $models/models/cornerMOShv.lib mos_$corner
.option gmin=1e-18 abstol=1e-20
.temp 27
Vd d 0 1.2
Vs s 0 1.2
Vg g 0 0
xm d g s 0 sg13_hv_nmos w=$width l=$length ng=1
.control
op
print -i(Vd)*1e15
.endc
.end
DECK
    value=$(cd "$run/$corner" && HOME="$run/$corner" ngspice -b leak.sp 2>&1 | awk -F'= ' '/i\(vd\)/ {print $2}')
    [ -n "$value" ] || { echo "junction_leak: no result at $corner" >&2; exit 1; }
    printf '%s junction_leak_fa = %s\n' "$corner" "$value"
done
