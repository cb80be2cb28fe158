Error and noise model
=====================

The model predicts the read access time of arnica-sense and the terms of its read-error
probability from block simulations that it runs itself at each corner. It is the command
testbench ``model`` (``python3 -m model``) and is judged by the row ``model_agreement``
against a short read of the whole macro on transistors, made in the same run.

You run it at one corner with::

    signoff sim signoff/arnica.toml model --corner tt

Every deck is written into the run folder with ``.include`` of the corner's models and
the netlist that signoff supplies, and runs in ngspice with one thread. Any failed run,
failed measurement or unparsed figure stops the testbench with a non-zero exit.

Equations
---------

The selected cell discharges its bitline while the 15 unselected cells of the column
leak on the other side, so the split after the wordline has been on for a time t is

.. math::

   \Delta V(t) = \frac{(I_\mathrm{read} - 15\,I_\mathrm{leak})\,t}{C_\mathrm{bl}}

The read access time is the sum of the path delays:

.. math::

   t_\mathrm{access} = t_\mathrm{CLK \to WL} + t_\mathrm{WL \to SAE} + t_\mathrm{SAE \to Q}

and ``t_access_err_pct`` is 100 |model - transistors| / transistors.

The offset before trim is the Pelgrom sum over the matched pairs of the amplifier tile
(input pair, cross-coupled NMOS and PMOS), with the kit's threshold mismatch
coefficients read from its mismatch library. The input pair has a sensitivity of 1. The
latch pairs are referred to the input by the square root of their W/L over the input
pair's, which is the square-law ratio of transconductances at equal current, so this
figure is an estimate.

The noise sigma is the input-referred spectrum of ``.noise`` integrated up to the
bandwidth of an integrator that averages over the SAE-to-Q window, 1 / (2 t_SAE->Q).
ngspice has no periodic noise analysis, so the tile is linearised at its balanced point
with SAE held high, and the figure is an estimate.

``equations.read_error`` and ``equations.wrong_decision`` hold the read-error
probability: the residual after trim is uniform over one trim step, shifted by one more
step when noise turned the last search decision, and a read fails when residual and
noise exceed the split.

Inputs
------

.. list-table::
   :header-rows: 1

   * - Input
     - Deck
     - Source
   * - I_read, I_leak
     - ``cells``
     - one bitcell holding 0 with its wordline high, one with it low, bitlines at the supply
   * - C_bl
     - ``cells``
     - AC current at 1 MHz into bitline 0 of the array, through the column (precharge off,
       read mux on) into amplifier 0 of the sense row in reset
   * - t_CLK->WL, t_WL->SAE
     - ``path``
     - the core at trim code 0 with READY high, word 1 read, 50 % points of CLK, WL0 and SAE
   * - t_SAE->Q
     - ``sense``
     - the sense row (extracted, through its ``layout`` key) with its inputs falling by the
       model's split over t_WL->SAE through 1 kOhm, SAE through the control block's
       inverter stage, a kit flip-flop and 20 fF on every Q; the later of two reads of
       opposite data, last of the eight outputs
   * - noise
     - ``tile``
     - schematic amplifier tile, ``.noise`` from INP to the latch outputs
   * - transistors' access time
     - ``macro_read``
     - the macro testbench's circuit and controller with a short stimulus of its own: two
       reset cycles, eleven calibration cycles, word 1 written all ones and word 0 all
       zeros, both read back; CLK to the last Q crossing, the worse read

Figures
-------

The testbench prints ``t_access_err_pct`` with its terms (``t_clk_wl_ns``,
``t_wl_sae_ns``, ``t_sae_q_ns``, ``t_access_model_ns``, ``t_access_transistors_ns``),
the block parameters (``i_read_ua``, ``i_leak_pa``, ``c_bl_ff``), ``split_sae_mv``,
``sigma_pretrim_mv`` and ``sigma_noise_mv``. The runs
``signoff sim signoff/arnica.toml model --corner C`` at each corner, with the schematic
sense row, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
     - sf_cold
     - fs_hot
   * - I_read (uA)
     - 64.7
     - 33.9
     - 89.2
     - 40.8
     - 48.9
   * - I_leak (pA)
     - 3.66
     - 22.4
     - 1,711
     - 0.044
     - 637
   * - C_bl (fF)
     - 34.3
     - 34.7
     - 34.2
     - 34.3
     - 34.7
   * - CLK to WL (ns)
     - 0.732
     - 1.171
     - 0.544
     - 0.962
     - 0.940
   * - WL to SAE (ns)
     - 0.077
     - 0.125
     - 0.047
     - 0.090
     - 0.093
   * - SAE to Q (ns)
     - 0.716
     - 1.092
     - 0.653
     - 0.823
     - 0.936
   * - Split at SAE, model (mV)
     - 144.9
     - 122.0
     - 122.0
     - 107.2
     - 131.3
   * - Noise sigma, estimate (mV)
     - 28.3
     - 27.6
     - 19.3
     - 38.3
     - 23.9
   * - Access, model (ns)
     - 1.525
     - 2.388
     - 1.244
     - 1.875
     - 1.969
   * - Access, transistors (ns)
     - 1.624
     - 2.560
     - 1.281
     - 1.974
     - 2.149
   * - ``t_access_err_pct``
     - 6.13
     - 6.73
     - 2.90
     - 5.00
     - 8.37

The offset sigma before trim is 6.31 mV at every corner, since it comes from the kit's
mismatch coefficients and the device areas alone. A run takes about 13 CPU minutes. With
the drawn row, whose SAE to Q is about twice as long, the error was 7.46 % at tt,
10.52 % at ss_hot and 10.96 % at fs_hot. Why the drawn row widens the gap was not
studied.

Limitations
-----------

``p_read_error`` is not printed yet. It needs the trim step, which the model does not
yet measure, so the stretch row ``model_error_probability`` has no value.

The noise estimate is dominated by flicker noise integrated from 1 kHz at the tile's
balanced point. At the typical corner it came to 27.9 mV, far above
what the trimmed reads show, so the linearisation at the balanced point is not a sound
operating point for this amplifier and the figure is not used in any limit.

The model leaves out the kickback of the amplifier's input gate onto the bitlines and
the variation of the cell current.
