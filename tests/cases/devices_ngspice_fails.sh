#!/bin/sh
# ----------------------------------------------------------------------------
# devices_ngspice_fails.sh    Stand-in ngspice whose runs fail
# ----------------------------------------------------------------------------

if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
echo "Error: stand-in simulator refuses every deck"
exit 1
