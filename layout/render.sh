#!/bin/sh
# Renders a drawn layout to a PNG with KLayout in batch, on one drawing thread.
# Usage: sh layout/render.sh GDS PNG
# The PNG it writes is generated output: rerun this script (make render) rather than edit the picture.
set -e
gds=$1
png=$2
klayout -b -rd gds="$gds" -rd png="$png" -r layout/render.py
