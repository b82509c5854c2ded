* ---------------------------------------------------------------------------
* supply.spice: board feed of one supply pin
* ---------------------------------------------------------------------------

* 1 ohm and 1 nH from the board to the pin
.subckt board_feed BOARD PIN
Rfeed BOARD mid 1
Lfeed mid PIN 1n
.ends board_feed

* board reference current: 10 uA from 1 Mohm || 2 pF
.subckt board_iref OUT VSUP iref=10u
Iref VSUP OUT {iref}
Rshunt OUT VSUP 1meg
Cshunt OUT VSUP 2p
.ends board_iref
