# ---------------------------------------------------------------------------
# garbled.yaml  block file cut off inside a flow mapping
# ---------------------------------------------------------------------------

cell:  ptat_generator
kit:   sky130A
sets:
  stack:
    device:  pmos
    unit:    {w: 10.0, l:
