# Drawn ring too slow at the slow corner

The first drawing of the ring ran at 0.71 to 0.72 of the schematic's speed at every corner, because each ring node carries about 48 to 51 fF of wiring (its shielded bus track and the stubs to the cells and the band column) beside about 150 fF of devices. At the slow corner the fastest band then gave 593 MHz at vmid and 861 MHz at the bottom of the window, so 800 MHz sat at vctl 0.485 V, 0.07 V above the bottom. The band search's fourth count for band 0 was 64 x 593 / 800 = 47.4, below the logic's lower reach limit of 48, so the chip would have ended its search in FAIL at N = 16 (`signoff sim signoff/eggtap.toml osc --corner slow` on the extraction of commit eebd1e7). The osc bench also stopped there first, because its fixed measuring windows held two edges of the slowest band only at the schematic's speed.

The ring's lvt loads, and the replica bias's quarter-scale loads with them, are now 1.2 times as wide (8.06 um instead of 6.72 um). At the same vctl the replica passes 1.2 times the current, so every cell still swings from vdd down to vctl and runs faster. On the extraction at the slow corner the fastest band gives 680 MHz at vmid and 967 MHz at the bottom of the window, 800 MHz sits at 0.593 V, 0.12 V below vmid, and the fourth count at N = 16 is 54.4 (`signoff sim signoff/eggtap.toml osc --corner slow` and `model --corner slow` on the drawing with these sizes). Wider loads cost power at typical, and the factor was chosen between the slow corner's margin and the power row (the note on the drawn ring's power). The measuring windows are sized for a drawn ring at 0.6 of the schematic's speed (6 and 11 ns at vmid, 11 and 18 ns at the top of the window).
