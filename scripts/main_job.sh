#!/usr/bin/env bash
# Sets up a fresh machine and writes and reads the pattern on the whole macro at the typical corner.
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export TMPDIR=/tmp

bash scripts/install.sh
make pattern
