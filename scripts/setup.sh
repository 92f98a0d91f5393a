#!/usr/bin/env bash
# ============================================================================
# setup.sh : install and check the tools Helvo needs
# ============================================================================
set -euo pipefail

# ---------------------------------------------------------------- Debian packages
packages=(g++ make gnuplot-nox)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if ((${#missing[@]})); then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi

# ---------------------------------------------------------------- tools of the machine
# ngspice, Verilator, Yosys, Icarus and signoff come with the machine image, not
# from a registry, so a missing one stops the set-up here.
status=0
for tool in ngspice verilator yosys iverilog signoff gnuplot magic netgen; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not installed" >&2
        status=1
    fi
done
if [[ -z "${PDK_ROOT:-}" || ! -d "${PDK_ROOT}/sky130A" ]]; then
    echo "setup: PDK_ROOT does not hold sky130A" >&2
    status=1
fi
if ! "${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null; then
    echo "setup: PYTHON_EXE does not name a Python with the klayout module" >&2
    status=1
fi
[[ -f /usr/local/share/ngspice/scripts/vlnggen ]] || { echo "setup: ngspice's vlnggen script is missing" >&2; status=1; }
exit $status
