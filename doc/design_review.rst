Second review of the plan: cases that held
===========================================

Two cases were raised against the plan by reading it; both held, and each is now a row of the
project's own configuration (signoff/ldo.toml). Figures are from the schematic, the sign-off run of
``signoff run signoff/ldo.toml``.

1. The logic could start with EN already high
----------------------------------------------

The logic has no reset pin and no initial values: its state becomes known only after two clocked
samples of EN low, and the reset state loads at the third rising CLK edge. The plan's whole bench
raised EN at 2 us, before a single clock edge, so the code, CAL and DONE stayed unknown in Icarus;
on silicon the flops could wake as "done" with any code and never calibrate. Initial values in the
RTL would have hidden this in simulation only.

Now: the operating condition reads "EN low for at least three rising CLK edges after VIN, VDD18,
VREF, IBIAS and CLK are valid" (README, rtl/sar_trim.sv); the RTL holds no initial value; the whole
bench's clock rises at 3, 13 and 23 us and EN at 25 us. Row ``en_after_reset_edges``
(whole.en_margin_us >= 0): 2 us at every corner. The logic's reset test (row ``logic_reset``) counts
unknown outputs after those edges: 0.

2. A weak pull-up could not hold the pass gate off on a VIN ramp
----------------------------------------------------------------

With IBIAS absent and every node at 0 V, a VIN ramp couples X to VOUT through Cf while a pull-up of
tens of nA charges X far too slowly, so MP conducts and the rail could climb to about 4 V and stay
above 3.6 V for tens of microseconds. The plan's sequencing bench set no VIN rise time and started
from an operating point, so it could not see this.

Now: a PMOS clamp from X to VIN (MCL in cells/fvf.spice) is on by default and is released only when
IBIAS flows, through a latch that draws no static current. The sequencing bench starts from all
nodes discharged and ramps VIN in 1 us, 10 us and 100 us, before and after VDD18 and IBIAS, with EN
low and high. Row ``seq_peak`` (seq.peak_v <= 3.6 V, five cases at four corners): 3.299 V at worst.
