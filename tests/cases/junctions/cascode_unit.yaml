# ---------------------------------------------------------------------------
# cascode_unit.yaml  one cascoded unit of the mirror test cell
# ---------------------------------------------------------------------------

cell:  cascode_unit
kit:   sky130A
pins:  [vss, vg, d]

sets:
  # device and unit of mirror_test, two gates on one strip
  cascoded:
    device:  nmos
    unit:    {w: 2.0, l: 2.0}
    stack:   2
    ratios:  {mc: 1}
