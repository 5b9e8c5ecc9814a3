# Model records

These records run the real-number model (model/polrail.sv) where a transistor run would
take too long for CI. Each uses the parameter file that the model bench (model/model.tcl)
writes at one corner from the extracted core, so the figures are the model's, at that
corner. They are make targets and are not part of `signoff run`.

| target | record | time |
|---|---|---|
| `make model-psrr CORNER=tt` | supply rejection at 10 mA over 10 kHz to 10 MHz, 10 mV on vin | about 1 minute plus the model bench |
| `make model-screen CORNER=tt` | 1000 mismatch dies: test-mode read against the closed-loop error | about 4 minutes, plus 20 ea_block samples |

The figures below were made before the targets were added to the Makefile, by the same
commands on a scratch configuration that includes signoff/polrail.toml and adds the model
bench:

    signoff sim build/scratch/model/x.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out build/scratch/model/final
    tclsh model/model_records.tcl psrr build/scratch/model/final/spec/model/CORNER/model.params build/scratch/model/psrr-CORNER
    signoff sim signoff/ea.toml ea_block --corner tt --samples 20 -j 1 --out build/scratch/model/offset-tt
    tclsh model/model_records.tcl screen build/scratch/model/final/spec/model/tt/model.params build/scratch/model/offset-tt tt build/scratch/model/screen-tt 1000

## Supply rejection

The model's vin carries a 10 mV sine. vout is read over four whole periods after two, and
the rejection is 20 log10 of the input over the output amplitude. The transistor column is
the psrr bench's own deck (`signoff sim build/scratch/model/x.toml psrr --corner tt`, run
folder build/scratch/model/psrrout) with its one measure at 100 kHz repeated at each
frequency; at 10 MHz, the end of its sweep, the measure found no value.

| frequency | model, tt | model, ss_hot | transistors, tt (extracted core) |
|---|---|---|---|
| 10 kHz | 76.3 dB | 71.8 dB | 77.3 dB |
| 30 kHz | 67.0 dB | 63.1 dB | 67.4 dB |
| 100 kHz | 55.7 dB | 52.2 dB | 52.8 dB |
| 300 kHz | 44.5 dB | 41.7 dB | 39.2 dB |
| 1 MHz | 33.1 dB | 30.6 dB | 27.3 dB |
| 3 MHz | 24.4 dB | 22.7 dB | 18.5 dB |
| 10 MHz | 19.2 dB | 18.5 dB | no value |

The model meets the specification's 30 dB at 100 kHz with the transistors, but reads 3 dB
high there at tt (the psrr bench gives 49.6 dB at ss_hot, the model 52.2 dB) and up to 6 dB
high from 300 kHz to 3 MHz. Its supply paths are the block currents' dc sensitivity to vin,
their capacitance to vin at 10 MHz, and the lag of b6 and a behind vbp and na at 1 MHz. The
bias block's own response to vin is not modelled.

## Mismatch screen

The offset sigma is taken from 20 fixed-seed mismatch samples of the ea_block bench (the
amplifier as a 0.6 V buffer, extracted ea) at tt: each sample's output less its input. The
model then draws 1000 offsets from a normal distribution of that sigma (Icarus
$dist_normal, seed 1), and for each die reads vout in normal mode at 1 mA and sense less
force in test mode, as the testmode bench does. The prediction error is
|2 x read - (vout - 1.20 V)|, held against the specification's 4 mV.

| figure | value |
|---|---|
| offset of 20 transistor samples, mean and sigma | -0.094 mV, 0.930 mV |
| dies | 1000 |
| sigma of the read | 0.919 mV |
| worst prediction error | 0.197 mV (die 51) |
| yield against 4 mV | 100.00 % |

Every die passes. The residual of about 0.2 mV is the divider ratio of the extracted run
(0.50008, so the read misses 0.19 mV), which the read cannot see. The model draws only the
amplifier's input offset: divider mismatch and switch leakage, which the transistor row
offset_read also carries (1.688 mV worst over 20 samples), are not drawn, so this yield is
an upper bound.
