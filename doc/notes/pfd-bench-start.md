# PFD bench started in the wrong cycle

With en high from time zero, the first clock edge was lost in the power-up reset, so the +1 ns and -1 ns cases settled with the other input leading by 19 ns and reported negative widths. A PFD with equal input frequencies keeps whichever phase it starts in. The bench now holds en low until 1 ns and puts every first clock edge after that, so each case starts in the intended phase.
