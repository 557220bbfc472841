#!/bin/sh
# Generic synthesis of dravik_ctrl in Yosys, failing on a latch or any Yosys warning.
set -e
mkdir -p build
yosys -q -l build/rtl_check.log scripts/rtl_check.ys
if grep '^Warning' build/rtl_check.log; then
    exit 1
fi
