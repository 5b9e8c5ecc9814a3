# Model records

These records run the real-number model (model/polrail.sv) beside the transistors where a
curve or a population is wanted. Each uses the parameter file that the model bench
(model/model.tcl) writes at one corner from the extracted core. They are make targets and
are not part of `signoff run`. Both run the model in the 1.20 V range (vsel low), from the
parameter file of a bench run without vsel, and the screen reads the output's error
against 1.2 V. They were not run again after the model took the range.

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
| 10 kHz | 77.3 dB | 76.3 dB | -1.0 dB |
| 30 kHz | 67.4 dB | 67.0 dB | -0.4 dB |
| 100 kHz | 52.8 dB | 55.7 dB | +2.9 dB |
| 300 kHz | 39.2 dB | 44.4 dB | +5.3 dB |
| 1 MHz | 27.3 dB | 33.0 dB | +5.7 dB |
| 3 MHz | 18.5 dB | 24.3 dB | +5.8 dB |
| 10 MHz | 14.1 dB | 19.1 dB | +5.0 dB |

The model reads 3 dB high at 100 kHz and 5 to 6 dB high from 300 kHz to 10 MHz, so it must
not be used for a supply-rejection figure. Its supply paths are the block currents' dc
sensitivity to vin, their capacitance to vin at 10 MHz, and the lag of b6 and a behind vbp
and na at 1 MHz; the bias block's own response to vin is not modelled.

## Test-mode read

The offset sigma is taken from 20 fixed-seed mismatch samples of the ea_block bench (the
amplifier as a 0.6 V buffer, extracted ea) at tt: each sample's output less its input. The
model draws 1000 input offsets of that sigma (Icarus $dist_normal, seed 1) at its (-) input,
and for each die reads vout in normal mode at 1 mA and sense less force in test mode, as
the testmode bench does.

| figure | value |
|---|---|
| offset of 20 transistor samples at 0.6 V, mean and sigma | -0.094 mV, 0.930 mV |
| dies | 1000 |
| sigma of the read | 0.920 mV |
| worst read less the drawn offset, sign turned | 0.019 mV (die 997) |
| worst 2 x read less output error | 0.192 mV (die 875) |

The screen checks the model's test-mode path: that the switches, the reference filter and
the sense path carry each die's offset to the sense pin, within 0.02 mV of the drawn value.
It makes no yield claim. In the model the offset moves the normal output by exactly twice
the read, so 2 x read less the output error is the same for every die (the divider ratio
of the extracted run, 0.50008, gives the 0.19 mV). The model draws one offset a die, at
one common mode, and no divider mismatch or switch leakage, so it cannot fail the
specification's 4 mV. The prediction error over mismatch is the transistor row
offset_read (20 samples at every corner).
