#!/bin/sh
# usage: bench/build_logic.sh [image], default build/logic/loop_logic.vvp
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
image=${1:-$root/build/logic/loop_logic.vvp}
mkdir -p "$(dirname "$image")"

# d_cosim takes the first top-level module as the one whose ports it maps
iverilog -g2012 -Wall -Wno-timescale -s loop_logic -o "$image" \
    "$root/bench/loop_logic.sv" "$root/rtl/ascilo_tracker.sv" "$root/rtl/ascilo_crossing.sv" \
    "$root/rtl/ascilo_fraction.sv"
