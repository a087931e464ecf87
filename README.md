# Bagwin

Bagwin is an 8-input voltage winner-take-all macro in SKY130 for an always-on
arrhythmia classifier. It samples eight class scores, resolves the largest of them
30 mV apart with a winner follower, and latches a one-hot code. It sits behind the
analog scoring array, so power-down current and offset decide the design.

## Design

Each score (0.9 to 1.4 V from a 10 kohm source) is sampled onto a MIM capacitor
through a transmission gate. An nfet source follower Mb shifts the held level down to
vb. A matched nfet follower device Mf in every cell drives the shared node vcom, and a
pfet-input wide-range OTA compares vb with vcom and drives the gate g of its own Mf.
The winner closes a unity-gain loop with vcom equal to its vb, while every other OTA
rails its g to ground. A squarer skewed to 0.45 V turns each g into a full-swing hot
output, and the sequencer latches the hot vector into code.

```
            10k       bagwin_sampler          bagwin_follower              bagwin_ota
 vin[k] ──/\/\── vin ──[TG]── vh ──┬── Mb ── vb ──────────────────────► + ┐
                          │        │   │ sink                               ├─► g ──► bagwin_squarer ──► hot[k]
                        Chold      │   ▼                 vcom ──────────► − ┘  │
                          │        │          Mf ───────┘ (shared by 8 cells)   │
                        VSSA       │           ▲ gate = g ◄─────────────────────┘
                                   │
 bagwin_bias (vbn, vbp, boost)   bagwin_ctrl (pu_b, s, s_b, cmp_b)   bagwin_seq (sequence, code, done, tie)
```

| Block | View | Contents |
|---|---|---|
| bagwin_bias | xschem | reference diode, vbp mirror, start-up boost, power-down switches |
| bagwin_ctrl | xschem | VDDA-domain buffers for pu_b, s, s_b and cmp_b |
| bagwin_sampler | xschem | transmission gate with half-size dummies, 133 fF MIM hold capacitor |
| bagwin_follower | xschem | buffer Mb with its sink, follower device Mf with its share of the vcom sink |
| bagwin_ota | xschem | pfet-input wide-range OTA, output clamp, series RC compensation |
| bagwin_squarer | xschem | inverter skewed to 0.45 V, then an inverter |
| bagwin_cell, bagwin_array, bagwin_core | SPICE | one competitor, eight cells on vcom with wire estimates, the analog macro |
| bagwin_seq | SystemVerilog | sequencer, capture rank and code registers |

## Results

RESULTS_TABLE

## Use

On a fresh machine with the tools listed below, two commands do all set-up:

```
make demo    # one decision at tt: prints the code, the decision time and the currents
make test    # the Python and logic tests, then the whole sign-off
```

`make test` runs `signoff run signoff/bagwin.toml`, the project's sign-off, whole. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending, which the run prints. SIGNOFF
FAIL fails the build.

Tools the project needs: `signoff`, ngspice 45 with XSPICE and d_cosim, xschem, Icarus
Verilog, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3 with NumPy and pytest.
`.ci/run` installs the Debian and Python packages and checks that the rest is present.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | hand-written levels above the leaves |
| rtl/ | sequencer and its make rules |
| benches/ | ngspice benches run by signoff |
| measure/ | Python measurements that the benches call |
| tests/ | pytest and Icarus tests; cases/ holds their inputs |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review, failures and run records |
