# ---------------------------------------------------------------------------
# vth_extractor.yaml  case: a noisy net that is no net of the block
# ---------------------------------------------------------------------------

cell:  vth_extractor
kit:   sky130A
pins:  [vdd, vss, nbias, pbias, start]

sets:
  loop:
    device:  pmos
    unit:    {w: 5.0, l: 10.0}
    ratios:  {m1a: 2, m1b: 8, m2b: 8}
  sink:
    device:  nmos
    unit:    {w: 5.0, l: 10.0}
    ratios:  {mne: 2, mn2: 2, mnp: 2}
  source:
    device:  pmos
    unit:    {w: 5.0, l: 10.0}
    ratios:  {mpb: 2}

resistors:
  rext:  {w: 0.35, l: 1700.0}

# case: a noisy net that is no net of the block
layout:
  rows:
    - [sink]
    - [resistors, loop]
    - [source]
  quiet:    [nbias, pbias]
  noisy:    [vbg]
  segment:  50.0
