The 3T XOR bench
----------------

XX2 grows from the inverter and pass-transistor XOR of Fig. 2(a) in "A
full-swing, low-power, energy-aware hybrid full adder". The ``xor3t`` bench
(``benches/xor3t.sp``) builds that three-transistor gate on its own, so that
the degraded 0 which XX2's feedback loop has to restore is measured rather
than assumed. M1 is an NMOS from H to VSS gated by A. M2 is a PMOS gated by A
whose source is B rather than VDD, so M1 and M2 form an inverter on A that is
fed from B. M3 is a pass PMOS gated by B between A and H. Every PMOS body is at
VDD and the NMOS body at VSS. The devices are XX2's XOR devices, PMOS
``sg13_hv_pmos`` W 2.2 um L 0.50 um and NMOS ``sg13_hv_nmos`` W 1.0 um L
0.45 um, kept as ``.param`` lines at the top of the deck so that they can
follow XX2 when its sizes change. The gate is defined inline as ``.subckt
xor3t``, because it is not a library cell. H carries 10 fF.

Path and window
~~~~~~~~~~~~~~~

With A = B = 0 the paper's Section 2.1 leaves H at the pass PMOS's threshold.
The level depends on how the state is reached (design review R11). When A
falls with B at 0, the pull-down conducts during the edge and gate coupling
kicks the floating node, so the review's trial found anything from -0.2 V to
0.77 V with the load. A bench on that path could miss the degradation
altogether. We therefore hold A at 0, let H settle high with B at VDD, and
drop B in 100 ps. M3 then pulls H down until it turns itself off, and the
level that is left is the threshold of M3 with its source at H and its body
at VDD. H is read 5 ns after B's edge ends, the window of the specification.

Note that the node keeps falling slowly after the window, because M3 still
conducts below threshold. A copy of the deck run to 1 us (plain ngspice, typ,
2026-12-19) read 1.252 V at the window, 1.205 V 20 ns after the edge, 1.160 V
after 100 ns and 1.100 V after about 1 us. With 2 fF and 50 fF in place of
10 fF, the level at the window was 1.220 V and 1.317 V. The architecture's
trial quoted 1.15 to 1.22 V for the same loads. These runs come to that range
between 20 and 100 ns after the edge, so the trial was probably read later
than the 5 ns window.

Thresholds
~~~~~~~~~~

Both thresholds are constant-current thresholds, taken where the drain
current reaches 100 nA x W/L (440 nA for the 2.2/0.50 PMOS, 222 nA for the
1.0/0.45 NMOS). After the transient, the deck sets the source of a separate
test PMOS to the measured level, with its body at VDD and its drain at 0 V,
which is exactly the bias of M3, and sweeps its gate. ``low00_over_vtp`` is
the settled level over that threshold. The same DC sweep drives the input of
an INV_1 whose output is held at VDD, so the current at its VSS pin is that
of its NMOS alone at VDS = VDD. That NMOS is the receiving pull-down of design
review R9. Every bench that signoff runs must instantiate a library cell, and
INV_1 is the natural receiver.

.. list-table:: Figures of ``xor3t``
   :header-rows: 1
   :widths: 24 56 20

   * - Figure
     - Meaning
     - Bound
   * - ``low00``
     - H 5 ns after B's edge, in V
     -
   * - ``low00_pct``
     - the same in % of VDD
     - min 10
   * - ``vtp_cc``
     - constant-current \|VT\| of the pass PMOS at M3's bias, in V
     -
   * - ``low00_over_vtp``
     - ``low00`` over ``vtp_cc``
     - 0.7 to 1.3
   * - ``vtn_cc``
     - constant-current VT of the receiving NMOS at VDS = VDD, in V
     -
   * - ``id_off``, ``id_limit``, ``id_on``
     - receiving NMOS current at VGS = 0, 0.05 VDD and VDD, in A
     -
   * - ``id_vtn``
     - the same at ``vtn_cc``, which is the criterion itself
     -
   * - ``limit_vgs``
     - the swing limit, 0.05 VDD, in V
     -
   * - ``limit_leak_ratio``
     - ``id_limit`` over ``id_off``
     -
   * - ``limit_margin_dec``
     - decades from ``id_limit`` up to ``id_on``
     -
   * - ``limit_to_vtn_dec``
     - decades from ``id_limit`` up to ``id_vtn``
     -
   * - ``limit_below_vtn``
     - ``vtn_cc`` less the swing limit, in V
     -

Results
~~~~~~~

The figures below come from ``signoff sim signoff/hvadders.toml xor3t``
at typ and at slow on 2026-12-19, with INV_1 extracted from its layout. The
3T XOR itself is always transistor-level in the deck. The same runs with
``--schematic`` gave the same figures to four digits, except ``id_off`` and
``limit_leak_ratio``, which moved by about 0.1 %.

.. list-table:: ``signoff sim``, extracted INV_1, 2026-12-19
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - typ (tt, 3.3 V, 25 C)
     - slow (ss, 3.0 V, 125 C)
   * - ``low00``
     - 1.252 V
     - 1.171 V
   * - ``low00_pct``
     - 37.94
     - 39.02
   * - ``vtp_cc``
     - 1.348 V
     - 1.279 V
   * - ``low00_over_vtp``
     - 0.929
     - 0.915
   * - ``vtn_cc``
     - 0.531 V
     - 0.525 V
   * - ``id_off``
     - 1.19e-13 A
     - 8.75e-12 A
   * - ``id_limit``
     - 8.56e-12 A
     - 1.30e-10 A
   * - ``id_on``
     - 534 uA
     - 344 uA
   * - ``limit_leak_ratio``
     - 71.8
     - 14.8
   * - ``limit_margin_dec``
     - 7.80
     - 6.42
   * - ``limit_to_vtn_dec``
     - 4.41
     - 3.23
   * - ``limit_below_vtn``
     - 0.366 V
     - 0.375 V

Both locked rows hold at both corners. The degraded 0 is almost four times
the 10 % bound, and it sits a little below the constant-current threshold
because M3 is still in subthreshold when the window ends.

The R9 margin is what a 0 at the swing limit costs the next gate. At slow it
raises the receiving NMOS's leakage fifteenfold over a clean 0, but that
current is still 3.2 decades below the threshold current and 6.4 decades
below the on-current, and the limit sits 0.37 V below the constant-current
threshold. The review's estimate of 2 to 4.5 decades at slow is of the same
kind as ``limit_to_vtn_dec`` (3.2). ``limit_margin_dec`` counts up to the full
on-current and is larger.

Hand calculation
~~~~~~~~~~~~~~~~

Eq. 1 of the paper says the level settles where it equals \|VTP\| of M3 at
its own body bias. ``benches/xor3t_hand.py`` solves low00 = \|VTP\|(VSB =
VDD - low00, VDS = low00) by bisection, with VT0, gamma and phi0 derived from
the kit's PSP card of ``sg13_hv_pmos`` (the tt section of the kit's
MOS corner library) at M3's W and L. PSP's own threshold has Eq. 1's
long-channel form, VFB + phi0 + gamma sqrt(VSB + phi0), so phi0 is PSP's
phiB (2 phiF from the doping, plus its fitted offset DPHIB and its
quantum-mechanical shift) plus 2 phit. Gamma comes from the effective doping
and the oxide thickness, raised by PSP's quantum-mechanical correction and by
its doping bias term (DNSUB) at M3's gate-bulk voltage, which is VDD in this
state. The script takes VDD and the temperature from the locked corners and
the widths from the deck.

Eq. 1's alpha_l and alpha_W terms have no counterpart in PSP as separate
terms in VSB. PSP puts the length and width dependence into the effective
doping (pocket implant, FOL1, FOL2, NSUBW), VFB and DPHIB, which the script
evaluates at M3's geometry, so they enter through VT0 and gamma. The alpha_V
term is PSP's DIBL (CF, CFB) and is kept. Poly depletion (1.8 mV at typ) is
left out.

.. list-table:: ``python3 benches/xor3t_hand.py``, 2026-12-19
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - typ
     - slow
   * - Effective length, oxide thickness
     - 0.429 um, 6.945 nm
     - 0.429 um, 7.223 nm
   * - Effective doping
     - 4.05e17 cm-3
     - 4.05e17 cm-3
   * - VFB
     - -1.143 V
     - -1.067 V
   * - phi0
     - 0.968 V
     - 0.870 V
   * - gamma from doping and oxide alone
     - 0.741 V^0.5
     - 0.770 V^0.5
   * - gamma as used
     - 0.860 V^0.5
     - 0.889 V^0.5
   * - VT0
     - 0.672 V
     - 0.633 V
   * - DIBL at the solution
     - 13 mV
     - 11 mV
   * - low00 by hand
     - 1.295 V
     - 1.235 V
   * - low00 simulated
     - 1.252 V
     - 1.171 V
   * - simulated over hand
     - 0.967
     - 0.948

The hand value is within 4 % of the simulation at typ and 6 % at slow, both
a little high. The hand threshold follows PSP's own definition, a surface
potential of phiB + 2 phit, not the constant-current one. As a check of the
transcription, the model's own ``vth`` at the hand's bias (an operating point
in plain ngspice, 2026-12-19) was 1.297 V against 1.295 V at typ and 1.237 V
against 1.235 V at slow. The 2 mV gap is the poly depletion that the script
leaves out. The
test ``tests/benches/test_xor3t.py`` runs the deck in plain ngspice at typ on
the INV_1 schematic and fails if the simulated level is more than 25 % from
the hand value, which is enough to catch a factor of two.
