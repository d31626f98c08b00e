#!/bin/sh
# Stand-in for ngspice
cat "$NGSPICE_CASE"
exit "${NGSPICE_STATUS:-0}"
