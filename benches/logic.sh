#!/usr/bin/env bash
# The logic bench of signoff/tinrail.toml: the controller's figures in logic simulation,
# the reset test's (unknown_after_reset) and those of the self-checking bench around the
# real-number model (failures, every failed check; unlisted_failures, those not in
# tests/cases/logic_known_misses.txt)
set -euo pipefail
bash benches/logic_reset.sh
bash benches/logic_bench.sh "${SIGNOFF_DIR:-build}/logic_bench"
