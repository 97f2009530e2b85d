#!/bin/sh
# ---------------------------------------------------------------------------
# deps.sh  installs the Debian packages the flow needs
# ---------------------------------------------------------------------------
set -e

missing=""
command -v tclsh >/dev/null 2>&1 || missing="$missing tcl"
command -v make  >/dev/null 2>&1 || missing="$missing make"
echo 'package require tcltest 2' | tclsh >/dev/null 2>&1 || missing="$missing tcl"
echo 'package require math::fourier' | tclsh >/dev/null 2>&1 || missing="$missing tcllib"
command -v ngspice  >/dev/null 2>&1 || missing="$missing ngspice"
command -v iverilog >/dev/null 2>&1 || missing="$missing iverilog"
# pgrep, for the progress of make sim
command -v pgrep    >/dev/null 2>&1 || missing="$missing procps"

if [ -n "$missing" ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $missing
fi

# The image's ngspice is built with Icarus co-simulation, which Debian's
# package may lack. signoff and the PDK come with the image only.
for tool in ngspice iverilog signoff; do
    if ! command -v $tool >/dev/null 2>&1; then
        echo "deps: $tool is not installed" >&2
        exit 1
    fi
done
if [ -z "$PDK_ROOT" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "deps: PDK_ROOT does not hold sky130A" >&2
    exit 1
fi
