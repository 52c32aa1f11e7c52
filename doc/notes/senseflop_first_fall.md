# Sense flop decided late on the own side

The sense flop catches the first fall of `inj` and of `own` after `arm` rises, each in a static master-slave flop, and a cross-coupled pair decides which flop fired first. In its first version the `own` flop also drove the input of the hit flop, whose master latch it charged through a transmission gate. That flop's output rose 13 ps later than the `inj` flop's for equal falls, so the flop called `inj` first with `own` 4 ps ahead. A matching inverter now loads both flops, and the hit flop takes its input from the one on the `own` side. The sense flop bench then gives an offset of 1.6 ps at tt_1v20_25c, which the replica trim removes.

The bench's first inputs also held `inj` and `own` still until after `arm` rose, so both flops kept the state of the operating point and read set before any fall. In the IP the ring clears them while `arm` is low, so the bench now runs both inputs from the start.
