* ---------------------------------------------------------------------------
* supply.spice: board feed of one supply pin
* ---------------------------------------------------------------------------

* 1 ohm and 1 nH from the board to the pin
.subckt board_feed BOARD PIN
Rfeed BOARD mid 1
Lfeed mid PIN 1n
.ends board_feed

* board reference current: 10 uA from 1 Mohm || 2 pF. VSUP is the return of
* the source and its shunt; every bench ties it to AVSS (node 0), so about
* 9.1 uA reaches the IREF pin, the current that the trim range covers.
.subckt board_iref OUT VSUP iref=10u
Iref VSUP OUT {iref}
Rshunt OUT VSUP 1meg
Cshunt OUT VSUP 2p
.ends board_iref
