# Divider reset fought the precharge

The first divider drew 0.4 mA from its supply at the operating point and never produced a divided clock. The series PMOS that should cut each stage's precharge during reset was gated by `rst_n`, so it conducted while the reset NMOS pulled the same node low, and the evaluate node sat at about 0.18 V. The gate now takes the active-high `rst`, so reset opens the precharge path and pulls the node low without a fight. The run that showed it was `signoff sim signoff/ascilo.toml divider --corner tt_1v20_25c` on the first version, and after the fix the same run gives `div10_ok = 1` and `div8_ok = 1`.
