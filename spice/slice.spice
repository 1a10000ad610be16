.subckt slice vin vtap clk vbn t vdd vss
xpreamp vin vtap outp outn vbn vdd vss preamp
xlatch outp outn clk latp latn vdd vss latch
xinv latp latn t vdd vss output_inverters

* WIRE LOADS
Cwire_outp outp vss 5f
Cwire_outn outn vss 5f
Cwire_t t vss 10f
.ends slice
