#!/usr/bin/env bash
# Sets up a fresh machine, then writes two rows of the whole macro and reads them back at the typical corner.
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export TMPDIR=/tmp

bash scripts/install.sh
make sim BENCH=read_access CORNER=tt
