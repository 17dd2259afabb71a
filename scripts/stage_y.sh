#!/usr/bin/env bash
# Stage Y parameters at tt for the MCR sizing
set -euo pipefail
cd "$(dirname "$0")/.."

# run the deck beside the kit's ngspice set-up
mkdir -p build/mcr
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/mcr/
cd build/mcr
echo "stage_y: running mcr/stage_y.sp"
PDK=ihp-sg13g2 PDK_ROOT="${PDK_ROOT:-/opt/pdk}" ngspice -b ../../mcr/stage_y.sp > stage_y.log 2>&1 || {
    echo "stage_y: ngspice failed, see build/mcr/stage_y.log"; exit 1; }
[ -s stage_y.csv ] || { echo "stage_y: no stage_y.csv written, see build/mcr/stage_y.log"; exit 1; }
echo "stage_y: wrote build/mcr/stage_y.csv ($(wc -l < stage_y.csv) lines)"
