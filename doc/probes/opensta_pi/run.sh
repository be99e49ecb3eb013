#!/bin/sh
set -e
cd "$(dirname "$0")"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK installation}"

# PROBE 1 RECEIVER PIN CAPACITANCE
for case in a b c d e f g; do
  PROBE_CASE=$case sta -no_init -no_splash -exit probe1.tcl
done

# PROBE 2 EDGES OF A REDUCED NET
for case in a b c d; do
  PROBE_CASE=$case sta -no_init -no_splash -exit probe2.tcl
done
