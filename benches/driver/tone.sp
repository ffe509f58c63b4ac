* ==============================================================================
* tone.sp : single tone at f0 on the driver, written by kemlay.tone
* ==============================================================================
* A template whose fields kemlay.tone fills, one deck a drive. The source
* is a sine across the 100 ohm differential source, split evenly between its
* halves. The small-signal deck runs op and .ac alone, and its collector
* currents tell which HBTs carry current. Each drive runs a transient alone.
.include ${header}
.include ${netlist}
* Newton's default reltol of 1e-3 leaves 1.4 % of a cubic's index, and
* 1e-4 leaves 0.04 % (tests/test_tone.py). ngspice's default solver,
* SPARSE 1.3, spent 147 s of CPU on one transient of the extracted driver at
* fast_cold under the hold on IREF below, and KLU 6.3 s, with the same
* 1550 time points and no step rejected.
.options reltol=1e-4 klu ${options}

Vsupply   vdd    0      {vdd}
Iref      vdd    iref   {iref}
Vsource_p sp     0      dc 0 ac 0.5     sin(0 ${half} ${f0})
Vsource_n sn     0      dc 0 ac 0.5 180 sin(0 -${half} ${f0})
Rsource_p sp     inp    {rsource / 2}
Rsource_n sn     inn    {rsource / 2}
Rload_p   outp   0      {rload / 2}
Rload_n   outn   0      {rload / 2}

Xdut      inp inn outp outn iref vdd 0  driver

* Lead-in of a transient. The tail mirror's reference node, about 97 pF of
* gates on the 0.93 kohm of its reference unit, takes 90 ns to recover from
* the kick that the tails give it through their gate-drain capacitance when
* the drive sets in. Held at its operating point, it is let go, still
* settled, before the DFT window.
${lead_in}

.control
set filetype = ascii
${analyses}
.endc
.end
