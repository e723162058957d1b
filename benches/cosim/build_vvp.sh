#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build/rtl"
iverilog -g2012 -Wall -s band_search_cosim \
  -o "$root/build/rtl/band_search.vvp" \
  "$root/rtl/band_search.sv" "$root/rtl/band_search_cosim.sv"
