# Buried n-layer notch at the well ties

The kit's deck failed NBL.a (minimum buried n-layer width 1 µm) at every n-well tie of the first drawing. The deck derives a buried layer from any n-well wider than 3 µm, shrunk by 1.5 µm and grown by 0.5 µm, and the tie's own buried layer stood half inside that region, which left a step 0.62 µm wide between the two.

Each pmos row's well now reaches 1.3 µm past its first and last tie and at least 2.4 µm above the row's base, so every tie's buried layer lies inside the derived one.
