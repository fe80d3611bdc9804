#!/usr/bin/env bash
# The logic bench of signoff/tinrail.toml: the controller's figures in logic simulation.
# It prints only the reset test's figure (logic.unknown_after_reset) for now; the
# failures of the controller's self-checking bench around the model (logic.failures)
# are to be printed here once that bench exists (signoff/pending, logic_bench).
set -euo pipefail
bash benches/logic_reset.sh
