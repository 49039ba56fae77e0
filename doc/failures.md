# Design failures

Each failure met while designing the channel, with its cause and its fix. Figures are from the schematic at the corner named.

## bias

- **VBASE_VGA impedance peaked at 44 ohm.** The first cut of the buffer reached 44 ohm at 11 MHz and 42 ohm at 20 MHz with 186 pF of decoupling (bias_block, tt). The loop transconductance was about 23 mS against the 30 mS planned, because of the parasitics at the sink gate and the half of the signal that goes through the mirror. The tail went from 160 to 194 uA, the series resistor of the zero from 9.1 to 10.2 kohm and the decoupling from 186 to 234 pF: the peak is now 33 ohm with 59 to 61 deg of margin.
- **An lvt buffer pair could not hold 2 mV 3-sigma.** pfet_01v8_lvt's threshold mismatch coefficient is about twice pfet_01v8's, so the pair would have needed about 1000 um2 a device. The buffer's input sits at 0.25 V, where pfet_01v8 has headroom, so the pair is pfet_01v8 of 240/1. 30 mismatch draws at tt gave 1.97 mV 3-sigma.
- **A low-gain first stage left a systematic offset.** Driving the sink directly from a low-gain stage left about 5 mV of offset. The stage now has full gain at DC with a series RC zero, and the mirror load's Vgs matches the sink's at 200 uA.
- **The bench's bias currents rang.** At ss_cold the IB currents read 2.5% off and the settling time 2.2 us, because the bench's pfet diode loads had no junction capacitance and the trapezoidal integration rang on those nodes. Each IB node now carries 0.5 pF, which stands for the wiring and the op-amps' mirror gates.
