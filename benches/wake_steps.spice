* breakpoints every 10 ns from twake for 4.5 us, so the slicer's wake-up is solved in steps of a few ns
vwake wake 0 pulse(0 1 {twake} 10n 10n 10n 30n 150)
rwake wake 0 1meg
