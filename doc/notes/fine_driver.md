# Fine bank steps not monotonic

## What failed

The first tuning run gave a step of -0.036 % from fine code 63 to 64 in band 16, and bit 6 was worth less than bits 0 to 5 together. A later run gave 0.1115 % at 61 to 62 in band 0, with bit 1 worth 3.4 times bit 0.

## Cause

Each bit's unit sources and drains were driven by one minimum inverter, so the 64-unit line bounced with the ring nodes and the large bits lost part of their step. The second error came from the ring nodes themselves: a unit on ph0, the injected node, is worth about half a unit on ph1 or ph2, because ph0 swings less.

## Fix

Each unit now has its own minimum driver, so every line sees the same driver impedance per unit. The bank sits on ph1 and ph2 only, split evenly, so each bit's weight is a whole number of equal units on equally sensitive nodes.

## Run

signoff sim tuning at tt_1v20_25c, first with the shared drivers and then with the bank on all three nodes.
