# olepad

olepad is a self-triggered readout channel for one pad of a pixelated gas time-projection-chamber chip, in SKY130 1.8 V devices. A pulsed-reset charge-sensitive amplifier (CSA) integrates the pad charge on a 40 fF MIM capacitor at 4 uV per electron, a trimmed continuous-time discriminator fires 20 mV (5,000 e-) above the CSA baseline, and an 8-bit SAR ADC converts the held CSA output at 2 mV per LSB in eleven 5 MHz clock cycles. SystemVerilog control sequences the trigger, sample, eight decisions and a two-step CSA reset, and resets the CSA every 64 cycles without a hit. The channel carries the architecture of LArPix (D. A. Dwyer et al., "LArPix: Demonstration of low-power 3D pixelated charge readout for liquid argon time projection chambers") to 1.8 V devices, from 0 to 85 C and from 1.62 to 1.98 V.

```
 pad ──┬───────────────────┐
 1 pF  │  ┌──── Cf ────┐   │
       └──┤    CSA     ├───┴── out ──► disc + trim DAC ──► hit ──► channel_control
          └ wide + weak reset ┘          ▲ vthr, trim[4:0]          (SystemVerilog)
                                │                                      │
                                └──► SAR DAC ──► StrongARM ──► decision┘
 iref ──► bias ──► every block's bias current          code[7:0], valid ◄┘
```

## Quick start

```
python3 -m pip install -r requirements.txt
make test
```

The first command installs the Python packages that the benches and tests import. The second netlists the xschem leaves, builds the control logic for ngspice's d_cosim, runs the pytest cases, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `make sim` runs the channel at the typical corner and plots it into `doc/channel_tt.png`.

The project needs these tools on the PATH: ngspice (with d_cosim and vlnggen), Verilator, Icarus Verilog, xschem with the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`.

## Results

RESULTS

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bias, csa, disc, trim_dac, sar_dac, sar_comparator |
| `cells/` | Channel top in SPICE, with the kit's standard cells and the d_cosim instance |
| `rtl/` | Control logic and its d_cosim wrapper |
| `benches/` | ngspice decks of block benches |
| `olepad/` | Python package of the command benches and their measurements |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures and plots |
