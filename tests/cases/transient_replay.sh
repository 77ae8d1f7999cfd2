#!/bin/sh
# ----------------------------------------------------------------------------
# transient_replay.sh    Stand-in ngspice that prints a saved output
# ----------------------------------------------------------------------------

cat "$TRANSIENT_REPLAY"
exit "${TRANSIENT_STATUS:-0}"
