# Noise bench

Each cycle the reset switch opens on the floating network and freezes a random charge on it, and each share then leaves a random charge on the hold capacitor when the demux opens. Repeated sharing with ratio r = C_H/(C_H + C_T) gives a held variance of

    [(1 - r)^2 sR^2 + sS^2] / (1 - r^2)

where sR is the frozen charge over C_T and sS is the hold capacitor's charge over C_H. For pure capacitors this is kT/C_H.

## Method

`benches/noise.sp` runs .noise at 70 C on static copies of the two networks, with the switches held at their phase levels, `vpp` at 2·vdd − 0.15 V and the committed trim code.

- Reset term. The reset and sampling switches are on and every bottom plate is on vlo. The output is the behavioural source in `benches/frozen_charge.inc`, which sums C_k·(V_top − V_k) over every capacitor of the top plate and adds the lsb charge weighted by C_bridge/C_lsb, all over C_T. Each cap_cmim is read on its inner node. Capacitance that is not MIM is lumped on the top plate as c_rest = C_T − C_MIM. The band is 1 kHz to 100 GHz.
- Share term. Code 0x80 of segment 7 is on the bottom plates, and the sampling switch and demux 0 are on. The output is the inner node of the 4 pF hold cap_cmim, from 300 kHz to 100 GHz, since the network floats for less than 500 ns a cycle and anything slower reaches the hold as a signal.
- Capacitances. C_H is probed on `out0` with the demux off, and C_T on `mid` with the top plate floating. Both are read from Im(Z) at 10 kHz and again at 100 kHz, and the post script fails if they differ by more than 1%. Isolated unit, bridge and trim cap_cmim probes give the weights of the frozen-charge sum at the same corner.
- DC paths. 1 Gohm from `out0` to `out3`, `mid` and `lsb` to 0.47 V gives the floating nodes an operating point. Its corner is near 30 Hz. A second share run with 100 Mohm shows what is left of it (`dc_path_pct`).

`tests/test_frozen_charge.py` runs the frozen-charge sum on a pure R and C copy of the network with dac_core's instance names. For two trim codes, and for a bridge three times too large, it must return kT/C_T within 0.5%. `tests/test_measure.py` keeps the kT/C_H check of the arithmetic.

## Results

Schematic, `signoff sim signoff/toboggan_bias.toml noise --corner CORNER` at 70 C, with the hv sampling and trim switches.

| Corner | C_T (pF) | C_H (pF) | r | sR (uV) | sS (uV) | held (uV) | sqrt(kT/C_H) (uV) | DC path (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.049 | 4.214 | 0.801 | 69.8 | 14.7 | 33.7 | 33.5 | 0.51 |
| ss_cold | 1.148 | 4.633 | 0.801 | 66.5 | 13.9 | 32.0 | 32.0 | 0.48 |
| ff_hot | 0.950 | 3.794 | 0.800 | 73.7 | 15.6 | 35.7 | 35.3 | 0.55 |

The row limit is 50 uV. sR lies 4% above sqrt(kT/C_T) (67.2, 64.2 and 70.6 uV) because the ladder and the bottom-plate switches add a little noise on vlo, which the lumped non-MIM charge picks up.

## Failures met

- The first draft tied the trim inputs to nodes named `1`, which are floating nets in SPICE and not the supply. The floating trim gates pulled the top plate to ground in the probe network, and the share ratio read 0.57. The trim pins now come from `benches/trim_code.inc`, as in every other bench.
- A global `rshunt` of 1 Tohm tied every node to ground, the floating top plate included. It was removed.
- The share network was first scaled by (C_H + C_T)/C_H. That network integrates to kT·C_T/(C_H(C_H + C_T)), so the bench read 16 uV where repeated sharing gives 33 uV. The held variance now combines both terms as above.
- The reset term was read as V(top) − V(vlo), about 280 uV, and the held figure came to 92 to 113 uV. That voltage carries the noise of every bottom-plate switch (about kT/C0) even though the bottom plates are driven again in share, so it is not the charge that the network keeps. The frozen-charge sum replaces it.
- r came from |Z| at 1 MHz, where the ladder and switch resistances add to the reactance and C_T read 8% low. It now comes from Im(Z) at 10 kHz.
- Reading `out0` in share added the white noise of the hold cap's 55 mohm series resistor, about 10 uV over the band, and a sub-300 kHz tail of the DC path. The share output is now the cap's inner node from 300 kHz.
- With the hv level shifters in dac_core and 1 Tohm DC paths, the operating point fell back to a transient one and ended in NaN in the share network at ff_hot (ngspice named `trim0`, the first node in its numbering). The floating `lsb` and the unselected hold nodes had no DC path at all. Every floating node now has 1 Gohm to the bias, and the latch nodes get `.nodeset` values, after which gmin stepping converges at every corner.
- `ac lin 2 10k 100k` gives a single point in ngspice, and `set x = $&v[1]` is refused. The probes use `ac dec 1` and copy each point into a scalar with `let` first.
