# Logic bench: stale corner plants and the near-band-end case

The logic bench reported one failure. The case `lock_ss_1v14_125c_n8` ended in the flagged failure at coarse 0, fine 0, because the slow corner's plant still held the band table from before the DAC was re-centred. Its lowest band started at 0.834 GHz, so the target of 0.8 GHz lay outside every band and the flagged failure was the right answer for that plant. The logic was not at fault.

The three plants were written again by `bench/logic/plant_from_tuning.py` from the tuning bench's band run at each corner. The tuning file also holds the fine-step runs, which measure three of the band run's codes (the ends of band 0 and the top of band 31) again with longer windows and slightly different results. The generator read every row, so those repeats replaced the band run's figures for the ends of the table. It now reads the band run alone.

With the new plants the bench could not build its `near_band_end` case. The case scaled every band of the typical plant so that the band searched at 1.0 GHz held the target at fine 123. The re-centred DAC makes adjacent bands overlap by more than half near 1.0 GHz, so that scaling put the target above the next band's mid-scale, and the coarse search would have ended in the next band with no fine search near an end. A band whose fine search ends near its top needs the next band's mid-scale more than one count of the coarse window above the target (0.63 % at N = 10, 0.78 % at N = 8), and no band of the typical plant allows that at N = 10 without scaling the plant by more than 13 %.

Fix: the case now tries both targets and every band, keeps those where the coarse search reads every band above the searched one fast by more than one count whatever the count's phase, and takes the one that needs the least scaling. On the typical plant that is band 3 at 0.8 GHz, scaled by −0.5 %. The testbench also checks that the neighbour band was tried from the expected band and that the first fine search ended within 8 codes of an end, so a construction that lets the coarse search skip the near-end path fails instead of passing on an easier case.
