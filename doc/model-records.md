# Model records

These records run the real-number model (model/polrail.sv) beside the transistors where a
curve or a population is wanted. Each uses the parameter file that the model bench
(model/model.tcl) writes at one corner from the extracted core. They are make targets and
are not part of `signoff run`. Both run the model in the 1.20 V range (vsel low), from the
parameter file of a bench run without vsel, and the screen reads the output's error
against 1.2 V. The figures below were run on 7893892, with the pull-up mirror at 0.5 um and
b6 on its supply-slew cascode, and with the model's typical block from the same tt run.

| target | record | time at tt |
|---|---|---|
| `make model-psrr CORNER=tt` | supply rejection at 10 mA from 10 kHz to 10 MHz: the psrr bench's transistor sweep, and the model beside it | 100 s of CPU, the model bench included |
| `make model-screen CORNER=tt JOBS=2` | 1000 model dies: the test-mode read against each die's offset and against its closed-loop error | 300 s of CPU, the model bench and 20 ea_block samples included |

Both targets first run the model bench at the corner (`make model-params`), whose missed
rows are printed and do not stop the record. The figures below are from
`make model-psrr CORNER=tt JOBS=2` and `make model-screen CORNER=tt JOBS=2`.

## Supply rejection

The record is the transistors' own. The psrr bench (bench/psrr.sp) runs an ac analysis
with 1 V on vin at 10 mA over 1 kHz to 10 MHz on the extracted core and writes the
rejection to psrr.dat; the record reads it at each frequency, linear in log frequency.
The model's column is only a check of the model. Its vin carries a 10 mV sine, vout is
read over four whole periods after two, and the rejection is 20 log10 of the input over
the output amplitude.

| frequency | transistors, tt (extracted core) | model, tt | model less transistors |
|---|---|---|---|
| 10 kHz | 77.7 dB | 81.0 dB | +3.3 dB |
| 30 kHz | 70.8 dB | 80.3 dB | +9.6 dB |
| 100 kHz | 60.7 dB | 76.3 dB | +15.6 dB |
| 300 kHz | 51.0 dB | 66.2 dB | +15.2 dB |
| 1 MHz | 38.6 dB | 48.5 dB | +9.9 dB |
| 3 MHz | 23.2 dB | 30.0 dB | +6.8 dB |
| 10 MHz | 13.6 dB | 15.0 dB | +1.4 dB |

The model reads 3 to 16 dB high from 10 kHz to 3 MHz, worst between 100 and 300 kHz, so it
must not be used for a supply-rejection figure. Its supply paths are the block currents' dc
sensitivity to vin, their capacitance to vin at 10 MHz, and the lag of b6 and a behind vbp
and na at 1 MHz. The bias block's own response to vin is not modelled, and neither is the
cascode that now carries b6 with vin, so the model has no path for the error that remains
on b6 at a few hundred kHz. On the transistors the rejection at 100 kHz rose from 52.8 dB
(the record before the cascode) to 60.7 dB.

## Test-mode read

The offset sigma is taken from 20 fixed-seed mismatch samples of the ea_block bench (the
amplifier as a 0.6 V buffer, extracted ea) at tt: each sample's output less its input. The
model draws 1000 input offsets of that sigma (Icarus $dist_normal, seed 1) at its (-) input,
and for each die reads vout in normal mode at 1 mA and sense less force in test mode, as
the testmode bench does.

| figure | value |
|---|---|
| offset of 20 transistor samples at 0.6 V, mean and sigma | -0.385 mV, 1.570 mV |
| dies | 1000 |
| sigma of the read | 1.553 mV |
| worst read less the drawn offset, sign turned | 0.034 mV (die 997) |
| worst 2 x read less output error | 0.191 mV (die 843) |

The 20 extracted samples' sigma is 1.57 mV here. The same 20 samples (`signoff sim
signoff/ea.toml ea_block --corner tt --samples 20`) read 1.33 mV on the extracted circuit
before the pull-up change and 1.23 mV on both schematics, before and after. Magic writes one
device a finger, so the two extracted netlists hold different devices, and their twenty
samples are not the same draws. The 200-sample output spread under Load-step droop
in doc/design-notes.md did not move with the change.

The screen checks the model's test-mode path: that the switches, the reference filter and
the sense path carry each die's offset to the sense pin, within 0.04 mV of the drawn value.
It makes no yield claim. In the model the offset moves the normal output by exactly twice
the read, so 2 x read less the output error is the same for every die (the divider ratio
of the extracted run, 0.50008, gives the 0.19 mV). The model draws one offset a die, at
one common mode, and no divider mismatch or switch leakage, so it cannot fail the
specification's 4 mV. The prediction error over mismatch is the transistor row
offset_read (20 samples at every corner).
