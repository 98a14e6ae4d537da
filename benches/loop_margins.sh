#!/bin/sh
# Phase margins and in-band loop gain from the loop testbench's probe tables
set -e

# Photoreceptor at the given lights, in-band gain read at 10 Hz
receptor() {
  name=$1
  shift
  lights=$*
  set --
  for light in $lights; do
    set -- "$@" --tian "$SIGNOFF_DIR/receptor_v_$light" "$SIGNOFF_DIR/receptor_i_$light" --label "$light"
  done
  python3 -m rodeye margin "$@" --x src_a --probe vrx --name "$name" --band 10
}

# The specification's three lights, and the whole light range
receptor receptor 100p 300p 1.1n
receptor range 30p 100p 300p 1.1n 3n 10n

# Buffer
python3 -m rodeye margin --tian "$SIGNOFF_DIR/buffer_v.txt" "$SIGNOFF_DIR/buffer_i.txt" \
  --label 1n --x out_a --probe vbx --name buffer
