* bitcell: 6T cell, q on the bl side (decks also include bitcell_half.spice)
.subckt bitcell bl blb wl vdd vss
xleft bl wl qb q vdd vss bitcell_half
xright blb wl q qb vdd vss bitcell_half
.ends bitcell
