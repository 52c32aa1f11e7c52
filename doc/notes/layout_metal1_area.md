# First metal under the drain vias of narrow devices

M1.d (minimum Metal1 area 0.09 µm²) failed at the drains of every 0.3 µm and 0.15 µm wide device, where the PCell's contact column is 0.26 µm tall and the via's landing was 0.29 µm square. The landing is now 0.33 µm square, which clears the area and still leaves 0.3 µm to the source columns beside it.
