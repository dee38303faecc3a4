# calmspike

calmspike is a time-to-first-spike readout channel for one photodiode, built as a hard macro on SKY130 at 1.8 V. The channel resets a 200 fF integration node to 0.9 V, lets the photocurrent discharge it, and pulls an open-drain request low when the node crosses a 0.4 V threshold. The spike time is t = C·ΔV/Iph with ΔV = 0.5 V, so 1 nA gives 100 us, 10 nA gives 10 us and 100 nA gives 1 us. A SystemVerilog sequencer, clocked at 10 MHz, wakes the channel, holds the reset for 16 clocks, raises the request on a spike and powers the channel down once the request is acknowledged.

The comparator is a constant-lag differential design. The two res_high_po resistors that sense the preamplifier's output common mode are also its differential load, so the preamplifier has a gain of 8.7 and an output pole at 27.5 MHz (tfs_preamp block bench at typical). Its lag is a few nanoseconds and nearly independent of the ramp rate, and the fully differential path, referenced to the threshold line, rejects supply ripple.

## Block diagram

```
            vreset   vthreshold                 ibias
              |          |                        |
   pd ---[sense]---+     |                   +----------+
   vpark -[park]   |     |                   | tfs_bias |--- pbias, pcas to every block
              [reset]    |                   +----------+
                   |     |
               vint+-----|--------+
                   |     |        |
                 MIM     |   +-----------+   outp/outn  +------------+     spike
                   |     +---| tfs_preamp|------+-------| tfs_output |---> req_n (open drain)
                  vss        +-----------+      |       +------------+
               tfs_integrator      ^ vcmfb  +----------+   ^ en, reset, sense
                                   +--------| tfs_cmfb |   |
                                            +----------+   |
                                                      tfs_sequencer (10 MHz)
```

| Block | File | Contents |
|---|---|---|
| tfs_bias | cells/tfs_bias.spice | Self-cascode NMOS input mirror, low-voltage cascoded PMOS bias lines, power-down clamps, wake-up kick |
| tfs_integrator | cells/tfs_integrator.spice | MIM node capacitor, reset and sense transmission gates with low-threshold PMOS halves in their own wells, stacked park switch |
| tfs_preamp | cells/tfs_preamp.spice | pfet_01v8_lvt pair in a well tied to its common source, cascoded 6 uA tail, NMOS loads driven by the CMFB |
| tfs_cmfb | cells/tfs_cmfb.spice | res_high_po sense resistors, PMOS-input error amplifier with a diode output, MIM compensation |
| tfs_output | cells/tfs_output.spice | PMOS-input differential-to-single-ended stage, common-source rail-to-rail stage, latch, open-drain request |
| tfs_channel | cells/tfs_channel.spice | Top level that only wires the five blocks |
| tfs_sequencer | logic/tfs_sequencer.sv | Wake-up sequencer, with logic/tfs_sequencer_cosim.v as its d_cosim wrapper |

## Ports of tfs_channel

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 1 uA reference current into the pin |
| vreset | input | reset level, 0.9 V |
| vthreshold | input | threshold, 0.4 V, also the preamplifier's output common mode |
| pd | inout | photodiode cathode, anode at vss |
| vpark | input | rail for the parked photodiode |
| en | input | 1 powers the bias, preamplifier, CMFB and output stage |
| reset | input | 1 holds the node at vreset, makes spike transparent and releases req_n |
| sense | input | 1 puts the photodiode on the node, 0 parks it |
| spike | output | decision, transparent while reset is 1, else latched from the first crossing while sense is 1 |
| req_n | output | open-drain request, low while spike is 1, en is 1 and reset is 0 |

## Results

Every figure below is from one `signoff run signoff/calmspike.toml` of commit b0a24ef on 2026-12-20, on the schematic netlists with estimated wire loads, since no block is drawn yet. Worst is over the typical, slow_cold (ss, 1.62 V, -20 C, passives high) and fast_hot (ff, 1.98 V, 85 C, passives low) corners. The verdict of that run was SIGNOFF OPEN, with the rows still to be built listed in signoff/pending.

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| Whole circuit with the sequencer at 10 nA, spike time | 9 to 11 us at typical | 9.84 us | typical | |
| The same over process, supply and temperature | 7.5 to 12.5 us | 8.47 us | fast_hot | 8.47 to 10.73 us |
| Spike-time error at 100 nA against 1 nA | at most 5% | 2.03% | fast_hot | 1.50 to 2.03% |
| Spike-time error at 300 nA (stretch) | at most 5% | 3.98% | fast_hot | 3.01 to 3.98% |
| Spike-time error at 100 pA, 85 C (stretch) | at most 10% | 2.96% | fast_hot | 2.70 to 2.96% |
| Spike-time shift under 20 mVpp 5 MHz ripple, worst phase | at most 1% | 0.079% | slow_cold | 0.051 to 0.079% |
| CMFB phase margin, balanced and fully steered | at least 50 deg | 64.0 deg | slow_cold | 64.0 to 72.2 deg |
| Enable to valid output at 20 mV overdrive | at most 1 us | 0.121 us | slow_cold | 0.106 to 0.121 us |
| Power-down current | at most 50 nA | 2.72 nA | fast_hot | |
| Active power, reference included | at most 36 uW | 27.3 uW | typical | |
| Spike-time sigma over mean at 1 nA, 30 mismatch samples | at most 1% | 0.78% | typical | |
| Input-referred noise, from .noise, 1 kHz to 1 GHz (stretch) | reported | 280 uV rms | typical | 230 to 351 uV rms |
| No request after parking (project row) | 0 | 0 | every corner | |

The Verilog-A model, the sequencer's own benches, its OpenROAD flow and the layouts are not built yet, so their rows are listed in signoff/pending.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE, Verilator, GNU make, Python 3 with pytest, and `signoff`, the sign-off command that judges the project. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failure is on the list in signoff/pending.

Two commands do the work on a fresh machine:

```
make channel     # builds the sequencer for d_cosim and runs the whole circuit at typical, printing t_spike_us
make check       # what CI runs: the measurement tests, then signoff run on signoff/calmspike.toml, then the pending list
```

While you design, run one bench at one corner with `make sim BENCH=spike CORNER=slow_cold`, or one block bench with `make unit BLOCK=tfs_preamp CORNER=fast_hot`. The CMFB has no block bench of its own, because the cmfb bench already holds the bias, preamplifier, CMFB and output stage alone. `.ci/run` installs the tools that the project can install and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| logic/ | the sequencer and its d_cosim wrapper |
| benches/ | one ngspice deck per figure of the specification, and benches/fixtures.spice with the photodiode, references, logic drivers and request row |
| benches/unit/ | block benches, run by scripts/unit.py |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the benches' measurements on stimuli with known answers, and planted faults |
| doc/ | design review table and design failures |
