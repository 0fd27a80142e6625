# Lab 1: the sixth-order matching network against the doubly-tuned transformer

Read first: section II of the reference paper (equations 1 to 6, Figs. 2 to 6). Every inductor here stands for a
short line or a via stack of the LNA you build in lab 2; in this lab they are ideal L and C.

## The task

1. **The doubly-tuned transformer (Fig. 3b), `dtt.sch`.** C1 = 40 fF at `in` (the collector of the driving
   stage), LA = 24 pH from `in` to the T node `t`, LB = 9 pH from `t` to `out`, C2 = 80 fF at `out` (the next
   stage's input, 50 ohm). The template draws these four. **Draw LC = 6 pH from `t` to ground.**
2. **The sixth-order network (Fig. 2), `sixth.sch`.** The same C1, LA, LB, C2, and between node `a` (after LA)
   and node `b` (before LB): **L1 from `a` to `vcc`, LS1 = LS/2, CS = 50 fF and LS2 = LS/2 in series from `a` to
   `b` (LS = 16 pH), L2 from `b` to `vb`.** Split L1 and L2 at zeta = L2/L1 = 0.8 with L1 // L2 = LC; work out
   their values by hand. `vcc` and `vb` are the supply and the bias: AC grounds.
3. **By hand, before you simulate** (write it in your notebook): k (eq. 1), the two poles (eq. 2), L1 and L2, the
   LS-CS resonance, Leq,z and the zero (eq. 3), Leq,p1 and Leq,p2 (eqs. 4, 5), and the condition on CS (eq. 6).
   Then halve CS on paper: where does the zero go, and what does eq. 6 say?
4. **Simulate** with the benches below and compare your hand figures with what ngspice shows.

Rules of the template: keep every element's name (C1, LA, LB, LC, C2, L1, L2, LS1, CS, LS2), keep the pin names
(`in`, `out`, and `vcc`, `vb` in `sixth.sch`), draw ideal inductors (`ind.sym`) and capacitors (`capa.sym`) only,
and write each value as one SPICE number (`4.7p`, `120f`; not `120 fF`).

## What to submit

Your folder with `dtt.sch` and `sixth.sch` (the `.sym` and `tb_*.sch` files may stay in it). Nothing else is read.

## Simulating

From this folder (xschem finds `dtt.sym` and `sixth.sym` here), with `PDK=ihp-sg13g2` and `PDK_ROOT` set:

```sh
xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc tb_dtt.sch      # Netlist, then Simulate
# or in batch:
xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc -n -s -q -x -o . tb_dtt.sch
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && ngspice -b tb_dtt.spice
```

`tb_dtt.sch` and `tb_sixth.sch` each hold two copies of the network: `x1` driven by 1 A AC (so `v(zin_in)` is
Zin, with the 50 ohm load of Figs. 4 and 5) and `x2` between a 100 ohm source and a 50 ohm load for S21, the 1:2
impedance transformation of Fig. 6. The schematics are the field's way (xschem); the netlist that xschem writes
from them is what the grader reads and what its report shows, so there is no separate SPICE file to keep in step.

## Self-check

The student kit has the staff's checks (`selfcheck/`, see its README): `python -m lumnet grade passive .` from
this folder writes a report with every check and the verdict staff will see: your files and pins, each element
drawn with its value as one SPICE number, each value the task gives against that value, L1 and L2 against the task's rule
(L2/L1 = 0.8 and L1 // L2 = LC), whether every hand figure from *your* elements is right, and whether each lies
within 3 % of an ngspice `.ac` measurement on the bench that realises its formula's assumption (eq. 2: Lt1 C1 =
Lt2 C2, no load; eq. 3: LB floating). It prints no figure the task asks you to work out: no value for L1 or L2, no
hand figure, no `.ac` figure (only how far the `.ac` lies from the hand figure of your elements). Your own
simulations (above) show the curves; compare your notebook with them. A FAIL row says which file, element and
figure to look at.
