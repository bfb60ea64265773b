#!/usr/bin/env bash
# Diffusion leakage of a 4 um/0.5 um HV device with drain and source at VCM, gate off and gate at VCM, ff and 27 C
set -euo pipefail
export PDK=ihp-sg13g2
models="${PDK_ROOT:-/opt/pdk}/$PDK/libs.tech/ngspice"
run="$(mktemp -d)"
trap 'rm -rf "$run"' EXIT

# device, bulk, gate when off
for case in "nmos 0 0" "nmos 0 1.2" "pmos 3.3 3.3" "pmos 3.3 1.2"; do
    read -r device bulk gate <<<"$case"
    folder="$run/$device-$gate"
    mkdir "$folder"

    # gmin alone would put 1 pA across each junction
    cat > "$folder/leak.sp" <<DECK
Diffusion leakage of one 4 um HV $device at VCM, gate at $gate V
.lib $models/models/cornerMOShv.lib mos_ff
.option gmin=1e-18 abstol=1e-20
.temp 27
Vb b 0 $bulk
Vg g 0 $gate
Vs s 0 1.2
Vd d 0 1.2
xm d g s b sg13_hv_$device w=4u l=0.5u ng=1
.control
pre_osdi $models/osdi/psp103.osdi
pre_osdi $models/osdi/psp103_nqs.osdi
op
let leak_fa = abs(i(vd))*1e15
print leak_fa
.endc
.end
DECK
    value=$(cd "$folder" && HOME="$folder" ngspice -b leak.sp 2>&1 | awk -F'= ' '/^leak_fa/ {print $2}')
    [ -n "$value" ] || { echo "gate_induced_leak: no result for $device with the gate at $gate V" >&2; exit 1; }
    printf '%s gate %s V: leak_fa = %s\n' "$device" "$gate" "$value"
done
