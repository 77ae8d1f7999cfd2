#!/bin/sh
# ----------------------------------------------------------------------------
# devices_ngspice_silent.sh    Stand-in ngspice that writes no results
# ----------------------------------------------------------------------------

if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
echo "Note: stand-in simulator ran nothing"
exit 0
