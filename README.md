# Cupel

Cupel is a 4-bit active vector-modulator phase shifter with a low-noise input
stage, for one receive channel of a 90 to 100 GHz phased array, on IHP SG13G2
npn13G2 HBTs. A two-stage cascode LNA drives a lumped transformer balun, a
lumped quadrature network splits the signal into I and Q, and a Gilbert-cell
vector modulator weights I and Q with signed 3-bit tail currents and sums them
into a 100 ohm differential load. Each DAC steers its bit currents to the signal
quad or to a dump pair on the same bases, so every axis carries full scale in
every state and the I/Q network sees the same load whatever the code. A squaring
detector on the output lets a production tester recover every state's phase at
DC, and one SystemVerilog block decodes the state and sequences that test mode.

```
 rfin --[LNA: CE-CB x2]--[balun]--[I/Q network]--+--I--[I quad + dump]--+--> outp/outn (100 ohm)
  50 ohm                                         +--Q--[Q quad + dump]--+        |
                                                 +--I/Q taps--[coupler]--> [squaring detector + RC] --> detp/detn
 iref (PTAT) --> bias mirrors     [DAC I][DAC Q] sg13_hv, current steering, sign commutation
 clk, rst_n, state[3:0], test_en, quadrants --> cupel_ctrl --> kit buffers --> level shifters --> DAC bits
```

## Results

RESULTS_TABLE

## Running it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its
XSPICE code models, Icarus Verilog, Python 3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool, which judges the
benches against the specification. Only a `SIGNOFF PASS` is signed off.

```
make states              # 16 states, 90 to 100 GHz, gain, phase, rms errors and noise figure
make check               # unit and logic tests, then signoff run on each configuration
```

`make states CORNER=slow_hot` picks another corner (typical, slow_hot,
slow_cold, fast_cold). `make drive`, `make testmode` and `make function` run
those benches, and `make tables` makes the fT and gm/ID tables that the devices
were sized from. `.ci/run` installs what the tests need and runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `cupel` |
| `benches/` | ngspice testbenches, the co-simulation block and the generated code table |
| `rtl/` | `cupel_ctrl`, the state decoder and test-mode sequencer |
| `cupel/` | measurements (rms errors, noise figure, phase recovery, P1dB) run as post scripts |
| `tables/` | fT and gm/ID table decks |
| `tests/` | pytest and Icarus tests, their cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |
