#!/bin/sh
# Phase margins and in-band loop gain from the loop testbench's probe tables
set -e

# Photoreceptor at its three lights, in-band gain read at 10 Hz
set --
for light in 100p 300p 1.1n; do
  set -- "$@" --tian "$SIGNOFF_DIR/receptor_v_$light" "$SIGNOFF_DIR/receptor_i_$light" --label "$light"
done
python3 -m rodeye margin "$@" --x src_a --probe vrx --name receptor --band 10

# Buffer
python3 -m rodeye margin --tian "$SIGNOFF_DIR/buffer_v.txt" "$SIGNOFF_DIR/buffer_i.txt" \
  --label 1n --x out_a --probe vbx --name buffer
