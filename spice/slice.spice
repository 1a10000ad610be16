.subckt slice vin vtap clk vbn t vdd vss
xpreamp vin vtap outp outn vbn vdd vss preamp
xlatch outp outn clk latp latn vdd vss latch
xinv latp latn t vdd vss output_inverters
.ends slice
