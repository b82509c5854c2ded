# col_cmp: leakage into floating nodes at 85 C

## 1. Early decision at fast_hot

The first design used low-threshold devices for both halves of every switch. At fast_hot the
comparator fired 430 ns before the ideal crossing (`cmp_tran`, first pass). The stage input
node (gate) is floating once auto-zero ends, and the PMOS half of its auto-zero switch had
Vsg = 0 with cs at VDD, so its subthreshold current lifted the gate by about 16 mV/us
and turned M5 off before the ramp arrived.

The PMOS half of that switch is now a plain pfet_01v8, whose leakage at 85 C is negligible.
The NMOS half stays low-threshold so that the switch still conducts at every corner, because
the gate's auto-zero level runs from 0.75 V (slow_cold) to 1.54 V (fast_hot).

## 2. Switches that stay low-threshold

The auto-zero switch on X and the sample switches of col_sbias are low-threshold gates because
a plain transmission gate does not conduct at 0.9 V from a 1.62 V supply (the plain pfet needs
more than 1 V of Vsg). They leak little. Before the decision the preamplifier output is low,
so both halves of the X switch are reverse-biased. The held biases sit within millivolts of
their shared nets, so their switches see almost no drain-source voltage. The measured VREFH
droop over 7.75 us is 3.7 uV at fast_hot (`droop.vrefh_droop_mv`, schematic).
