# Substrate and well ties too far apart

LU.a (at most 20 µm from any p+ diffusion in a well to a tie) failed in the first drawing, where a device of many fingers was one PCell up to 38 µm wide and ties went in only every 12 µm between devices. Devices are now split into PCells at most 14 µm wide, which LVS merges again as parallel devices, and a tie goes in before the next PCell once 8 µm have passed since the last one.
