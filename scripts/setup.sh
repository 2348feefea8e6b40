#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh
# Installs the packages the project uses, checks machine tools
# ----------------------------------------------------------------------------
set -euo pipefail

# Debian packages
packages=()
command -v tclsh >/dev/null 2>&1 || packages+=(tcl)
command -v make  >/dev/null 2>&1 || packages+=(make)
command -v rsync >/dev/null 2>&1 || packages+=(rsync)
command -v stdbuf >/dev/null 2>&1 || packages+=(coreutils)
command -v rsvg-convert >/dev/null 2>&1 || packages+=(librsvg2-bin)
command -v pngquant >/dev/null 2>&1 || packages+=(pngquant)
/usr/bin/python3 -c 'import matplotlib' 2>/dev/null || packages+=(python3-matplotlib)
if [ ${#packages[@]} -gt 0 ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends "${packages[@]}"
fi
echo 'package require tcltest 2' | tclsh >/dev/null \
    || { echo "error: tclsh has no tcltest package"; exit 1; }

# EDA tools and the kit come with the machine, so a missing one stops here.
for tool in ngspice xschem iverilog vvp magic signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "error: $tool is not installed"; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "error: PDK_ROOT holds no ihp-sg13g2 kit"; exit 1; }
[ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c 'import klayout.db, klayout.lay' 2>/dev/null \
    || { echo "error: PYTHON_EXE is not a Python with the klayout module"; exit 1; }
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "error: ngspice has no Icarus bridge (ivlng.so)"; exit 1; }

# xschem exits 1 with no netlist when HOME has no .xschem folder.
mkdir -p "${HOME:-/root}/.xschem"
echo "setup: done"
