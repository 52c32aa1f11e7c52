# Power trunk over its neighbour in the ring core

The first extraction of the drawn ring core did not match the schematic: one net fewer in the layout, with the gates and drains of the DAC's bit-0 inverters on vss. Every port of the layout showed the same net when probed, so the short was in the wiring and not in a device.

The vertical trunks on Metal5 were stepped by a fixed pitch after each net, but a supply trunk is 2 µm wide, so the trunk after vss, the DAC's first internal net, lay inside it. The script now steps by half of each trunk's width plus the spacing, and the extraction matches.
