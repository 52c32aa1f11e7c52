# Constant-gm reference start-up that never released

## What failed

At ff_1v26_m40c the start-up node of the constant-gm reference stayed at 0.84 V after the reference had started, so the start-up device kept adding current. The lowest band ran fast at that corner, and the ring at coarse 0 stalled in some runs.

## Cause

The start-up was released by an NMOS driven from the reference diode's gate. At -40 °C that gate sits at 0.38 V, below the release device's threshold, so a weak pull-up won.

## Fix

A unit PMOS of the mirror now senses the reference current and pulls the release node up against a 20 µm long pull-down. An inverter turns the kick device off. A transient from zero starts the reference in 0.2 to 0.5 µs at the slow and fast corners, and the start-up node sits at ground once running.

## Run

Scratch DC and 2 µs transient of the coarse DAC at ff_1v26_m40c and ss_1v14_125c.
