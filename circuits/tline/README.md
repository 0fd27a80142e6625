# circuits/tline: our grounded coplanar line on TopMetal2

Files:

| file | what |
|---|---|
| `lumnet/cpw.py` | geometry (`CrossSection`, `WIDTHS_UM`, `SECTIONS`, `STUB_UM`), THE closed-form model `LineModel`; for comparison only: the second closed form `SlotModel` and the other authors' `GuptaModel` (Ghione-Naldi + Gupta et al.) |
| `cpw.lib` | SPICE subcircuits `cpw_w4`, `cpw_w6`, `cpw_w10` (pins `a b g`, parameters `l`, `stub`). **Generated**: `python -m lumnet.cpw` (also prints the three closed forms side by side) |
| `cpw.sym` | xschem symbol: pins `a`, `b` (signal), `g` (ground walls); attributes `w` (um, plain number, picks the subcircuit) and `l` (the marker length, with unit, e.g. `60u`) |
| `tests/test_cpw.py` | Heinrich's closed forms on his own line, the second closed form, the other authors' form (Gupta), the audit's bands, scikit-rf (thin strips), sanity, ngspice vs model, the stub parameter, bends/tees bound, xschem netlisting |
| `tests/cases/tline_bench.sch` | a 100 um `cpw_w6` line between two 50 ohm ports |

Cross-section (layout/tline.py): signal strip `w` and two ground strips `g = 12 um` on TopMetal2 (`t = 3 um`), gaps
`s = 8 um`; under the whole line a Metal1 plane `h = 9.73 um` below the TopMetal2 bottom, with two 1 um slots under
the ground strips (1-2 um behind the gap edge); a via wall (3 um wide, Metal2..TopMetal1 strips, vias up to
TopMetal2) under each ground strip, its inner face 5.5 um behind the gap edge. Widths used by the course:
4, 6, 10 um (t/s = 0.375, w/s = 0.5 / 0.75 / 1.25). Each line is drawn with a 2 um signal stub at both ends outside
the LVS marker (`STUB_UM`).

## THE model (LineModel; cpw.lib is generated from it)

Figures of this README: the model's own, from `python -m lumnet.cpw` at commit ec5ff48 (what it prints: the table
below, the quasi-static figures, R'(DC), alpha(200 GHz), N and the fit), or from the same three forms of
lumnet/cpw.py evaluated from Python at that commit, as tests/test_cpw.py computes them (the intermediate figures:
eps_up, q_t, the shares and ratios in the text); the bounds of the bends and tees and the figures of the Limits
section (skin depths, field decays, onsets) by hand from the same stack; the audit's figures are the audit's
(issue 6), not a run of ours.

Everything about the stack is read at run time from the kit's `libs.tech/parasitics/itf/sg13g2_typ.itf`
(`Stack.from_itf`). ITF convention (Synopsys ITF): layers listed top down, each dielectric stacked on the one
below, each conductor standing on the dielectric listed after it and embedded in those above; this gives
TopMetal2 bottom minus TopMetal1 top = 2.8 um, the kit's TopVia2 height. Reduced permittivities:
**below** (Metal1 top to TopMetal2 bottom) series average `eps_lo = 4.1`; **beside** the strips (the slots: the
file's two 1.5 um `oxTopMetal2` layers, level with the strip top) `eps_gap = 4.1`; **above** the 0.4 um nitride
(ER 6.6) then air, reduced by partial capacitances to `eps_up` = 1.53 / 1.48 / 1.42 (w = 4 / 6 / 10).
TopMetal2 `rho = RPSQ * t = 0.011 ohm * 3 um = 3.3e-8 ohm m`; Metal1 `rho = 0.110 ohm * 0.42 um = 4.62e-8 ohm m`.

Equations, by name (factors `q` are multiples of `2 eps0`, `q = K(k)/K(k')` with the modulus `k`; a = w/2,
b = a + s, c = b + g):

1. **Partial-capacitance split** (R. N. Simons, *Coplanar Waveguide Circuits, Components and Systems*, Wiley 2001,
   ch. 2): magnetic walls across the slot apertures at the strips' top and bottom planes.
   - upper half space, **finite ground strips** (G. Ghione, C. Naldi, "Coplanar waveguides for MMIC applications:
     effect of upper shielding, conductor backing, finite-extent ground planes, and line-to-line coupling",
     IEEE MTT-35(3), 1987; Simons ch. 2): `k_up = (a/b) sqrt((1 - b²/c²)/(1 - a²/c²))`; the slabs above by the
     partial-capacitance method with the sinh mapping (Simons ch. 2) give `eps_up`;
   - lower region, **conductor backing** (Ghione & Naldi, the tanh mapping `k_lo = tanh(pi a/2h)/tanh(pi b/2h)`),
     with the ground complete from `b` outwards because the via walls close the region under the ground strips
     (in the tanh-mapped plane the opening their finite-ground factor describes sits at `tanh(pi c/2h) = 0.9988`
     of the aperture; that factor would cut C by ~20 %, the wall-less case).
2. **Thick strips: W. Heinrich, "Quasi-TEM description of MMIC coplanar lines including conductor-loss effects",
   IEEE MTT-41(1), pp. 45-52, Jan. 1993**, eq. (1) with Appendix A.2: a half space with a strip of thickness t has
   `F(t) = K(k0)/K(k0') + dF(t)`, `k0 = a/b`,
   `dF = pc0 [ (t/s)(pc1 - ln(2t/s)) + (t/s)² (1 - 3/2 pc2 + pc2 ln(2t/s)) ]` for `t <= s/2`,
   `dF = pc0 (pc2 + 2)/8 + t/s` for `t >= s/2` (the branches join with equal value and slope),
   `pc0 = b/(2a K(k0')²)`, `pc1 = 1 + ln(8 pi a/(a+b)) + a/(a+b) ln(b/a)`, `pc2 = pc1 - 2(a/b) K(k0')²`.
   As Heinrich does for the homogeneous line (his `F0 = F(t/2)`), the strip is split at its mid-plane: each side of
   the split gets `dF(t/2)`. Here both halves of the slots are oxide, so the thickness term is
   `q_t = 2 dF(t/2)` (0.444 / 0.431 / 0.419 against the parallel-plate `t/s = 0.375`), weighted by `eps_gap`.
   (Heinrich's eq. (1) puts `dF(t)` in the upper half space because his strip stands on the substrate with the
   slot in air; on his line the two differ by the bottom corners' fringe, at most 1.0 % of C (tested < 1.5 %).)
3. `C' = 2 eps0 (eps_up q_up + eps_lo q_lo + eps_gap q_t)`; `C_vac = 2 eps0 (q_up + q_lo + q_t)` (every dielectric
   vacuum); external inductance `L_ext = 1/(c0² C_vac) = mu0 / (2 (q_up + q_lo + q_t))`; quasi-static
   `Z0 = sqrt(L_ext/C')`, `eps_eff = C'/C_vac`.
4. **Conductor loss: Wheeler's incremental-inductance rule** (H. A. Wheeler, "Formulas for the skin effect",
   Proc. IRE 30(9), 1942), `R = sum_i Rs_i/mu0 dL_ext/dn_i`, applied to the closed form of 3 by central differences
   (step 1 nm): TopMetal2 recedes on every face (`a - dn, b + dn, c - dn, t - 2dn`, bottom faces up: `h + dn`),
   the Metal1 plane recedes down (`h + dn`), each with its own `Rs = sqrt(pi f mu0 rho)`. Heinrich's skin-effect
   resistance, eq. (4) with his `F_Lc`, `F_Lg` (eqs. 17, 18), is exactly this rule applied to his `F(t/2)`:
   tests/test_cpw.py writes his eqs. (17), (18) out from his paper and finds our R equal to 1e-6 on his line
   (w 4-20 um, s 8-10 um, t 0.5-10 um, both branches). Our line adds the finite ground strips, the backing and
   the plane (4 / 5 / 9 % of R at w = 4 / 6 / 10). DC: `R_dc = RPSQ/w + RPSQ/(2g)` (TopMetal2 only). Internal
   impedance `Z_int = sqrt(R_dc² + 2j R_skin²)`: `R_dc` at DC, `(1+j) R_skin` (internal reactance = skin
   resistance, Wheeler) where the skin effect is developed; a causal interpolation of our choice that an R-L
   ladder fits. At 140 GHz it adds `R_dc²/(4 R_skin)`, 1 % of R, where Heinrich's own DC-to-skin formulas (his
   eqs. 5-8) stay within `a4 (omega_c2/omega)²` < 0.1 % of `R_skin`: our R' is up to 1 % high there.
   `R' = Re Z_int`, `L' = L_ext + Im(Z_int)/omega`.
5. **Dielectric loss**: `G' = omega tan_d C' q_d`, filling factor `q_d = eps_lo (eps_eff - 1)/(eps_eff (eps_lo - 1))`
   (scikit-rf/Gupta). `tan_d = 2e-3` is **assumed** (the ITF has no loss data): 0.043 dB/mm at 140 GHz.

### The second, independent closed form (SlotModel; comparison only)

Same split, with the slot between the sidewalls taken as a **parallel-plate capacitor**, `eps_gap t/s` per gap
(field uniform across the slot, magnetic walls across both slot apertures: no fringing at the slot's four
corners). This is the usual treatment of a thick slot in the partial-capacitance method, derived without
Heinrich's conformal-mapping expansion; L and R follow from it the same way (Wheeler's rule then puts the sidewall
current uniform over t). It is the low-C bound of the two: it lacks exactly the corner term
`q_t - t/s = 2 dF(t/2) - t/s` = 4.3 / 3.2 / 2.2 % of `C_vac`.

### The third: the other authors' closed form (GuptaModel; comparison only)

The project's model before issue 6 (git 6bb1099), kept as the independent closed form of another author:
- the same thin-strip conformal maps: upper half space with the finite ground strips and the slabs above
  (**G. Ghione, C. Naldi**, IEEE MTT-35(3), 1987; **R. N. Simons**, *Coplanar Waveguide Circuits, Components and
  Systems*, Wiley 2001, ch. 2), the conductor-backed lower region closed by the walls (tanh mapping); this part
  is LineModel's own code (`_factors`, `_eps_up`), so the two forms differ only in what they do with t;
- strip thickness by **K. C. Gupta, R. Garg, I. Bahl, P. Bhartia**, *Microstrip Lines and Slotlines*, 2nd ed.,
  Artech 1996, **eqs. 7.98-7.100**: the upper modulus taken for a strip widened by
  `d = 1.25 t/pi (1 + ln(4 pi w/t))` = 4.56 / 5.04 / 5.65 um, `k_e = k_up + (1 - k_up²) d/(2s)`
  (0.18 -> 0.45, 0.24 -> 0.54, 0.34 -> 0.65), `C_vac = 2 eps0 (K(k_e)/K(k_e') + q_lo)`; the sidewall only in the
  weighting of eps_eff, its field in the gap oxide:
  `eps_eff = (q_up eps_thin + 0.7 (t/s) eps_gap) / (q_up + 0.7 t/s)`, `eps_thin` the thin-strip value;
  `C' = eps_eff C_vac`, `L_ext = 1/(c0² C_vac)` (with `eps_gap = 1` this is Gupta's formula as scikit-rf has it);
- conductor loss by **Owyang & Wu** (IRE Trans. AP, 1958) in the closed form of **Frankel, Gupta, Valdmanis,
  Mourou**, IEEE MTT-39(6), 1991: `Rs / (4 w K(k)² (1 - k²))` times
  `[pi + ln(4 pi w/t) - k ln((1+k)/(1-k))]` (signal) plus `k [pi + ln(4 pi (w+2s)/t) - ln((1+k)/(1-k))/k]`
  (ground edges), `k = w/(w + 2s)`, K with the modulus k: the thin unbacked line with infinite grounds, current
  on the faces, edge crowding cut off by the logarithm, no sidewalls, TopMetal2 only;
- DC resistance, the internal impedance `sqrt(R_dc² + 2j R_skin²)` and G are LineModel's.

It reproduces the previous model's committed table (below, "Ghione-Naldi + Gupta") within 0.5 % (the gate tests/test_cpw.py holds, just inside and just past on each side).

`python -m lumnet.cpw` prints the three at 140 GHz and rewrites `cpw.lib` (from THE model only).

## Numbers at 140 GHz (kit typical ITF)

| w um | model | Z0 ohm | eps_eff | L' pH/um | C' fF/um | R' ohm/mm | dB/mm |
|---|---|---|---|---|---|---|---|
| 4 | **Heinrich (THE model, cpw.lib)** | **66.76** | **3.437** | **0.4126** | **0.0927** | **16.46** | **1.115** |
| 4 | parallel-plate slot (second) | 70.29 | 3.410 | 0.4326 | 0.0877 | 18.46 | 1.184 |
| 4 | Ghione-Naldi + Gupta (third; the old model) | 76.55 | 3.561 | 0.4813 | 0.0823 | 24.50 | 1.435 |
| 6 | **Heinrich (THE model, cpw.lib)** | **60.80** | **3.400** | **0.3737** | **0.1012** | **13.75** | **1.026** |
| 6 | parallel-plate slot (second) | 63.12 | 3.378 | 0.3867 | 0.0972 | 14.86 | 1.066 |
| 6 | Ghione-Naldi + Gupta (third) | 67.07 | 3.516 | 0.4191 | 0.0933 | 18.43 | 1.238 |
| 10 | **Heinrich (THE model, cpw.lib)** | **52.25** | **3.384** | **0.3205** | **0.1175** | **10.72** | **0.934** |
| 10 | parallel-plate slot (second) | 53.61 | 3.368 | 0.3280 | 0.1142 | 11.27 | 0.956 |
| 10 | Ghione-Naldi + Gupta (third) | 55.24 | 3.497 | 0.3443 | 0.1129 | 13.05 | 1.071 |

Z0 is |Z0(140 GHz)| (THE model: 66.75 - 1.45j / 60.78 - 1.21j / 52.25 - 0.95j ohm); eps_eff = (c0 beta/omega)²,
L' = external + internal at 140 GHz (external 0.3942 / 0.3583 / 0.3084 pH/um). Quasi-static THE model:
Z0 = 65.23 / 59.50 / 51.24 ohm, eps_eff = 3.282 / 3.258 / 3.256. R'(DC) = 3.21 / 2.29 / 1.56 ohm/mm;
alpha(200 GHz) = 1.343 / 1.237 / 1.128 dB/mm.

How the three compare: THE model's difference from each, `100 (THE/other - 1)` %, as `python -m lumnet.cpw` and
the CI summary print it and as tests/test_cpw.py bounds it:

| w um | from the second: Z0 / eps / L' / C' / R' / dB | from Gupta: Z0 / eps / L' / C' / R' / dB |
|---|---|---|
| 4 | -5.0 / +0.8 / -4.6 / +5.7 / -10.8 / -5.8 % | -12.8 / -3.5 / -14.3 / +12.6 / -32.8 / -22.3 % |
| 6 | -3.7 / +0.6 / -3.4 / +4.2 / -7.5 / -3.8 % | -9.4 / -3.3 / -10.8 / +8.5 / -25.4 / -17.2 % |
| 10 | -2.5 / +0.5 / -2.3 / +2.8 / -4.8 / -2.3 % | -5.4 / -3.2 / -6.9 / +4.0 / -17.8 / -12.7 % |
| accepted | 0..-6 / 0..+1.5 / 0..-6 / 0..+7 / 0..-13 / 0..-7 % | 0..-15 / 0..-4.5 / 0..-17 / 0..+15 / 0..-40 / 0..-27 % |

**The audit's figures** (issue 6; an independent 2-D quasi-static solution of the same cross-section, not ours):
the old model was **10-18 % high in Z0, 12-19 % high in L', 7-13 % low in C', 19-30 % high in loss** (w = 4, 6,
10). Against THE model the old one is +5.7..+14.7 % in Z0, +7.3..+16.6 % in L', -3.9..-11.2 % in C',
+14.6..+28.7 % in dB/mm: the new model moves all four the audit's way and covers most of the step. If the audit's
largest differences belong to w = 4 and its smallest to w = 10 (the thickness matters most for the narrowest
strip), THE model is left about +3 % (w = 4) to +4 % (w = 10) high in Z0 and L', 2-3 % low in C', and 1-4 % high
in loss against the 2-D solution. tests/test_cpw.py holds THE model inside the audit's bands (applied to the old
model's numbers above) widened by 5 %.

### The disagreement we accept, and why

- **THE model vs the second closed form** (tested, sign and size): C' +2.8..+5.7 %, L' -2.3..-4.6 %, Z0
  -2.5..-5.0 %, eps_eff +0.5..+0.8 %, R' -4.8..-10.8 %, dB/mm -2.3..-5.8 %. Accepted bounds: 7 % on C', 6 % on L'
  and Z0, 1.5 % on eps_eff, 13 % on R', 7 % on dB/mm, each with its sign (the second model must have less C,
  more L, more R). Why: the two differ by construction only in the field at the slot corners, which Heinrich's
  conformal-mapping expansion has and the parallel-plate slot has not (4.3 / 3.2 / 2.2 % of C_vac); R' doubles
  it because Wheeler's rule differentiates it. Both use magnetic walls across the slot apertures, which leaves C
  low, so the second model is the low-C bound and THE model lies between it and the 2-D solution. A factor 2 in
  Heinrich's thickness term, or none, falls outside these bounds.
- **THE model vs the other authors' closed form** (Ghione-Naldi + Gupta et al., tested, sign and size): Gupta reads
  Z0 +5.7..+14.7 %, L' +7.3..+16.6 %, eps_eff +3.3..+3.6 % high, C' 3.9..11.2 % low, R' +22..+49 % and dB/mm
  +15..+29 % high (w = 10..4); as THE/Gupta - 1: the table's last column. Accepted, each with its sign: C' 0..+15 %,
  Z0 0..-15 %, L' 0..-17 %, eps_eff 0..-4.5 %, R' 0..-40 %, dB/mm 0..-27 % (the w = 4 values with about 20 %
  headroom). Why:
  - **the sign** is set by what Gupta's correction does. It is made for t << s; here t/s = 0.375. It widens the
    strip (by d = 4.6-5.7 um on an 8 um slot, in the upper half space only, weighted by eps_eff) instead of adding
    the sidewall field (Heinrich's `2 dF(t/2)`, both halves, in the gap oxide); in vacuum the widening gives
    53 / 59 / 69 % of Heinrich's slot term (w = 4 / 6 / 10), with the dielectrics 68 / 75 / 85 % of his thickness
    capacitance. So Gupta's C' is low and L_ext = 1/(c0² C_vac) high (-13.1 / -10.0 / -6.4 % in THE/Gupta), Z0
    high. Its eps_eff is high although its C' is low: it weighs the sidewall `0.7 t/s` against `K(k)/K(k')` of
    one half space, exact for the unbacked line whose halves are equal; on our backed line the thin-strip total
    `q_up + q_lo` is 2.3-2.5 times `q_up`, so the sidewall pulls eps_eff towards eps_gap = 4.1 more than twice as
    hard (quasi-static THE/Gupta -2.1 / -2.4 / -2.7 %; weighted against `q_up + q_lo` Gupta's would read 3.18,
    below THE's 3.28 at w = 4); the rest of the -3.2..-3.5 % at 140 GHz is Gupta's larger internal inductance.
    Its loss is a thin-strip formula on 3 um metal: current on the two faces, edge crowding cut off by
    `ln(4 pi w/t)`, no sidewalls, infinite grounds and no backing, where Wheeler's rule on Heinrich's F (his own
    eq. 4, tested to 1e-6) spreads the current over the sidewalls of the backed line: R' high. With t -> 0 the two
    losses still differ by 9 / 10 / 13 % (Frankel's is the unbacked line's: the backing lowers R by Wheeler's rule,
    our 12 um grounds and the Metal1 plane's own loss raise it part way back); the sidewalls add the rest. dB/mm
    is high by less because Gupta's higher Z0 divides it.
  - **the size** is bounded by the thickness term itself: the disagreement in C' is the part of Heinrich's
    thickness capacitance (35 / 31 / 26 % of THE's C') that Gupta does not recover, largest for the narrowest
    strip where the slot field is the largest share. With t -> 0 the two forms meet (C', L_ext, Z0, eps_eff within
    1 % at t = 0.05 um, tested) and the C' gap grows steadily with t to the 3 um of TopMetal2 (tested): the
    disagreement is the thickness treatment and nothing else. The accepted 15 % on C' lets Gupta recover as
    little as 62 % of the thickness capacitance at w = 4 (it recovers 68 %).
  - **tight enough**: doubling Heinrich's term puts C' +31..+52 % above Gupta's and Z0, L' 22-33 % below (past the
    size) and eps_eff above (past the sign); halving or dropping it puts C' below Gupta's and Z0 above (past the
    sign), at every width (tested, with each gate's just-inside and just-past cases).
  - **which side is off**: Gupta's. The audit's 2-D solution found the old model (this form) 10-18 % high in Z0,
    12-19 % in L', 7-13 % low in C' and 19-30 % high in loss: the same signs as Gupta against THE here, and the
    same sizes short of THE's own few % against the audit (above).
- **THE model vs the audit** (the outside reference): a few % (above): C' low and L' high, the side the
  magnetic-wall split predicts (it removes the field that crosses the slot apertures between the half spaces;
  the slot's lower aperture sees the Metal1 plane only h = 9.73 um ~ s away). We accept it: it is below the
  spread of the closed forms themselves (second vs THE: 3-5 %), it is one-sided and stated, and the statement of
  work asks for a closed form, not a field solver (use case 3: "a stated closed-form coplanar model ... There is no
  field solver").
- **THE model vs Heinrich's own formulas on his line** (no backing, air above and in the slot): loss equal to
  1e-6; C at most 1.0 % above his eq. (1) (the bottom corners, item 2); L_ext equal.
- **scikit-rf** only where its assumptions hold (thin strips, air above, infinitely wide grounds): with `t -> 0`
  on an air-topped stack our model meets `skrf.media.CPW(has_metal_backside=True)` to 0.2 % with g = inf (the
  gate tests/test_cpw.py holds), and
  is +1.2..+1.8 % (Z0), +1.0..+1.6 % (eps_eff) with our 12 um grounds. Its own thick-strip figures are not used:
  its thickness correction is Gupta's with air beside the strips (GuptaModel above holds Gupta's form on our
  stack, with its stated disagreement), and its conductor loss calls scipy's `ellipk` with the modulus where
  scipy takes m = k².

## Line ends: the stubs are in the model

layout/tline.py draws each line with a `STUB_UM = 2 um` signal stub at both ends **outside** the TopMetal2.res
marker (layout/stage.py: `STUB = 2.0`, every line passes `stub_um=STUB`; tested). LVS compares the marker length
`l`. The subcircuits therefore take `stub` (default `2u`) and model the length **`l + 2*stub`**, so the schematic
writes the marker length (`X1 a b g cpw_w6 l=60u`, the same `l` that LVS checks) and still simulates the drawn
centreline. lumnet/pex.py re-models extracted lines as `cpw_wN l=<LVS L>u`: the default adds the stubs there too.
What stays outside the stub rule:
- a line that ends **on the ground** (the stage's `Te`): layout/stage.py makes that end stub ground metal, so the
  short sits at the marker end; the default over-counts one stub, beta*2 um = 0.011 rad at 140 GHz (about 3 % of
  Te's 63.5 um); `stub=1u` on such a line gives its exact drawn length l + 2 um.
- **extracted view**: kpex extracts the stubs' TopMetal2 (outside the marker) too, so their capacitance is counted
  twice there: C' * stub = 0.19 / 0.20 / 0.24 fF per line end (w = 4 / 6 / 10). Their inductance comes only from
  the line model.

## Bends and tees: stated bounds (not in the SPICE model)

Threshold: an excess reactance below **0.05 of the line's own impedance at 200 GHz** (`DISCONTINUITY_MAX`;
|Gamma| < 0.025, -32 dB; 1.4 degrees) is left out of the SPICE model. It is of the size of THE model's own Z0
uncertainty against the audit (3-4 %).
Bounds by hand (beta from THE model at commit ec5ff48).
- **Bend** (square 90 degrees, the only kind layout/tline.py draws; LVS and the model take the centreline length):
  for a square corner the signal's area is exactly `w * l_centreline` and its edges `(l + w) + (l - w) = 2l`; the
  two slots are `l + (w + s)` and `l - (w + s)`, mean `l`. So area, edge length and mean slot length equal those
  of the straight line: the centreline model is right to first order, and what remains is local to the corner.
  Bound (ours; no published closed form for this backed, walled CPW bend is used): the corner can shift the
  equivalent length by no more than the path difference of the signal's inner edge, `|dl| <= w` (current taking
  the inner edge all the way round: -w; the outer corner's extra capacitance: well under +w), a normalized
  reactance `beta w`: 0.022 / 0.032 / 0.054 at 140 GHz, **0.031 / 0.046 / 0.077 at
  200 GHz** (w = 4 / 6 / 10). Lines up to w = 6 um may bend (`BEND_W_MAX_UM`); **a w = 10 line must be straight**:
  layout/tline.py refuses a bend in a line wider than 6 um (the stage's only w = 10 line, Te, is straight).
- **Tee** (layout/stage.py: the through lines stop short of the junction, the side line starts at the through
  signal's edge, each with its stubs, marker stopped before the junction): the part of a tee that no line model
  covers is the junction patch, at most w/2 of line per arm (at n1: 3 um of through signal and the side arm's
  w/2 = 3 um). Bound `beta w/2` per arm: 0.016 / 0.023 at 140 / 200 GHz for w = 6 (0.038 at 200 GHz for w = 10):
  below the threshold for every course width, so no tee model is added. In the extracted view kpex extracts the
  patch's capacitance (it is outside the markers).

## SPICE subcircuits (cpw.lib)

`.subckt cpw_wN a b g l=100u stub=2u`; `g` is the line's ground (the walls / Metal1 plane). Usage
`X1 a b g cpw_w6 l=60u` (models 64 um).

- **Segment rule**: N pi sections, N fixed per subcircuit = ceil(l_max / (lambda_g(200 GHz)/20)), with
  l_max = 500 um (the modelled length `l + 2*stub`) and lambda_g(200 GHz) = 812-817 um: **N = 13** for all three
  widths. `l <= 0`, `stub < 0` or `l + 2*stub > 500u` are refused: the segment length becomes `1/0` and ngspice
  stops with `Error on line ...: unknown parameter (inf)` (lumnet.ngspice raises SimError naming deck and line).
- Per segment: series `R0 = R_dc dl`, `L0 = L_ext dl`, then 5 parallel R||L branches in series (Foster form)
  fitted to `Z_int(f)` over 1-200 GHz (worst error of `Z_int` 0.14-0.28 %; `R0` keeps DC exact); shunt `C' dl` and
  `1/(G' dl)` with **G' at 140 GHz** in series with a blocking `C' dl` of its own: no DC path to `g` (an oxide
  conducts nothing; a plain shunt resistor leaked 23 uA of the stage's base bias: circuits/bias/README.md), the loss
  branch is G' from about 0.2 GHz up (dielectric loss is 4 % of the total: 0.043 of 1.026 dB/mm at 140 GHz for
  w = 6; a constant G is off by at most 0.013 dB/mm across 100-180 GHz, by hand), and its time constant C'/G' (about 1 ns) keeps the transient benches unstiff (a resistor in
  series with C' itself, tried first, made a 1 fs time constant and a 30 times slower .tran: an earlier round, commit ba78347, run not
  recorded). All per-metre values are baked in as `.param`; element values are `.param`
  expressions of `l` and `stub` inside the subcircuit.
- Checked in ngspice 45 `.sp` (`V1 p1 0 dc 0 ac 1 portnum 1 z0 50`, `sp lin 81 100e9 180e9`, `wrdata`) for
  `l=100u` (104 um modelled): the ngspice result equals `cpw.ladder_network` to < 1e-4 in S (tested), and the
  distributed model (`cpw.network(..., stub_um=2)`) within **S21: 0.0013 dB / 0.007 deg, S11: 0.09 dB / 0.4 deg**
  (|dS| < 3.2e-4; the largest over the three widths, from the ngspice runs of `pytest tests/test_cpw.py` at commit
  ec5ff48; the test holds 0.1 dB and 2 degrees). At 500 um: S21 within 0.013 dB / 0.66 deg, |dS| < 0.011 (the
  ladder against the distributed model over the three widths, from Python at commit ec5ff48; the test's longest
  line, w = 6, runs in ngspice within 0.1 dB and 2 degrees of it). `l=100u stub=2u` equals `l=104u stub=0` to 1e-9
  (tested).

## Symbol and netlisting (xschem 3.4.7)

`format="@spiceprefix@name @pinlist cpw_w@w l=@l"` (the stub takes the subcircuit's default, the layout's
2 um), `lvs_format="R@name @@a @@b res_topmetal2 l=@l w=@w\\\\u"` (kit symbols such as rppd/rsil use `@pinlist`
and `\\`-escapes; `@@pin` gives the net on a pin, used here because the LVS device has two terminals and the
symbol three; `\\\\` in the file ends the token `@w` so that `u` follows). `type=primitive` (no descent). `l` is
the marker length in both netlists. From tests/cases/tline_bench.sch:

```
# simulation netlist:  XT1 p1 p2 0 cpw_w6 l=100u stub=2u     (104 um modelled)
PDK=ihp-sg13g2 xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
  --tcl 'append XSCHEM_LIBRARY_PATH :<repo>/circuits/tline' -n -s -q -x -o OUTDIR tests/cases/tline_bench.sch
# LVS netlist (top level becomes .subckt tline_bench):  RT1 p1 p2 res_topmetal2 l=100u w=6u
PDK=ihp-sg13g2 xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
  --tcl 'append XSCHEM_LIBRARY_PATH :<repo>/circuits/tline; set lvs_netlist 1' -n -s -q -x -o OUTDIR tests/cases/tline_bench.sch
```

The bench's code block includes `cpw.lib` by a path relative to the schematic (`tcleval`, `[xschem get schname]`);
its simulation netlist runs in ngspice and gives the model's S21 within 0.1 dB (tested: tests/test_cpw.py, 101
tests passed at commit ec5ff48).

## Limits (what the model does not know)

- **t/s**: used at t/s = 0.375 (t = 3, s = 8 um); Heinrich's dF is evaluated at t/2, (t/2)/s = 0.19, on its first
  branch. His expansion is for a strip in a homogeneous half space with infinite grounds; tested on his line for
  t/s 0.06-1.25 (both branches). What it does not see: the field crossing the slot apertures between the half
  spaces (magnetic walls), which grows as the slot's lower aperture nears the plane (h/s = 1.2 here): for s < 6 um
  (t/s > 0.5, h/s > 1.6) expect C lower and L higher than the truth by more than the few % above. DRC
  allows s >= 2 um; do not use the model below s = 6 um without a check.
- **w/s**: the course uses 0.5-1.25; the conformal maps have no w/s limit, Heinrich's expansion is tested for
  w/s 0.5-2 (w 4-20 um). Intended use w 2-20 um, s 6-12 um.
- **ground width**: g = 12 um in the upper half space (Ghione & Naldi finite-ground modulus); the lower region is
  taken closed by the walls (ground complete from the gap edge). g >= 10 um (the wall needs its strip). With
  g -> inf the thin-strip model meets scikit-rf to 0.2 %. Current crowding in the ground strips, their outer edges
  included, is in Wheeler's rule (`c - dn`).
- **walls**: not in the closed form except as the lower region's closure. Their inner faces sit 5.5 um behind the
  gap edge, under the ground strip, where the field of the parallel-plate region between ground strip and plane
  has fallen to `exp(-pi 5.5/9.73) = 0.17` of its aperture value; the energy their faces add is of order
  `exp(-2 pi 5.5/9.73) = 0.03` of that region's share: well below 1 % of C. Via inductance and resistance, via
  pitch (2 um TopVia2, 0.8 um Via1-4) and the wall's own loss are neglected. The Metal1 slots (1 um, under the
  ground strips, bridged every 20 um) are not modelled: the plane is taken solid.
- **frequency**: DC to 200 GHz. Skin depth of TopMetal2 (rho = 3.3e-8 ohm m): 2.89 um at 1 GHz (t/delta = 1.0:
  skin effect not developed, R from the interpolation), 0.244 um at 140 GHz (t/delta = 12.3), 0.204 um at
  200 GHz (14.7). The Metal1 plane (0.42 um) is taken thick: at 140 GHz t/delta = 1.45 and its real surface
  impedance is 0.92 Rs, so its 4-9 % share of R is at most 8 % high (< 0.7 % of R'). SPICE ladder fitted over
  1-200 GHz (DC exact by construction); above 200 GHz the ladder's R stops rising. Dispersion neglected: eps_eff
  rises 0.13-0.15 % at 200 GHz (Frankel/Gevorgian's formula, scikit-rf); TE surface-wave onset
  c/(4 h sqrt(eps_r - 1)) = 4.4 THz. Quasi-TEM only.
- **DC resistance**: TopMetal2 only (signal + both ground strips); the return current in the Metal1 plane and the
  walls, in parallel, would lower R_dc by ~5 %.
- **bends, tees, stubs**: above. Steps in width, open ends and the transitions to pads and devices are not
  modelled; mode conversion to the slot-line (odd) mode is neglected (walls and plane hold both grounds at one
  potential).
- **Radiation** and the substrate below Metal1 are neglected (the plane shields it).
- **Dielectric loss** tan_d = 2e-3 is an assumption, not a kit number.
- **Corners**: only the typical ITF is read (the kit ships no other).
