#!/bin/bash
# flow bench: the logic through the kit's stock ORFS flow (ihp-sg13g2), routed, timed at 12 ns at
# the slow (1.08 V) and fast (1.32 V) Liberty with a 5% derate.  Prints setup_slack_ns,
# hold_slack_ns and violations (see flow/run.sh); exits non-zero, printing no figure, when the
# flow or a report fails.  No analog corner bears on it.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
exec bash "$ROOT/flow/run.sh"
