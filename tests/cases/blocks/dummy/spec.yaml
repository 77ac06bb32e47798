# A dummy block for tests/flow/test_registry.py: one folder, nothing else edited, and it is everywhere.
block: dummy
title: Dummy resistor divider (registry test)
conditions:
  supply_V: [3.0, 3.3, 3.6]
  temp_C: [-40, 27, 85]
  corners: [mos_tt]
  typical: {corner: mos_tt, vdd: 3.3, temp: 27}
  extremes: []
rows:
  - id: ratio
    parameter: Divider ratio of two equal resistors
    unit: ""
    min: 0.49
    max: 0.51
    conditions: closed form
    bench: olswapdac sim dummy
