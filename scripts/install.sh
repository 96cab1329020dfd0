#!/usr/bin/env bash
# Installs what rf16x16 needs on a fresh chip machine, and fails if a tool of the machine is missing.
set -euo pipefail

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# SYSTEM PACKAGES
apt-get update -qq
DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch coreutils >/dev/null

# PYTHON PACKAGES
python3 -m pip install -q --disable-pip-version-check -r "$(dirname "$0")/../requirements.txt"

# TOOLS OF THE CHIP MACHINE
for tool in ngspice yosys signoff iverilog vvp openroad; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
python3 -c "import ctypes; ctypes.CDLL('libngspice.so')" || { echo "missing library: libngspice.so" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "missing OpenROAD flow: ${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }
[ -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" ] || { echo "missing kit: $PDK_ROOT/ihp-sg13g2" >&2; exit 1; }
