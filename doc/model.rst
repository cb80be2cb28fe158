Error and noise model
=====================

The model predicts the read access time of arnica-sense and the terms of its read-error
probability from block simulations that it runs itself at each corner. It is the command
testbench ``model`` (``python3 -m model``) and is judged by the row ``model_agreement``
against a short read of the whole macro on transistors, made in the same run. Its
``p_read_error`` is held to 1e-6 by the stretch row ``model_error_probability``.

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

The trim step is the distance between the trip points of the amplifier tile at the two
positions either side of zero (-0.5 and +0.5 steps, TH high). Each trip point is found by
bisection over the input split, one transient from reset for every decision, with the
inputs pulled below the supply through 2 kOhm into 45 fF as a bitline is.

The noise sigma is that of the input pair while it integrates. In this phase the tail
current discharges X and Y, and the difference of the two drain currents summed over the
integration time t_int sets the split that the latch starts from. White noise summed over
t_int has a noise bandwidth of 1 / (2 t_int), so

.. math::

   \sigma_\mathrm{noise}^2 = \int_{1\,\mathrm{kHz}}^{1/(2 t_\mathrm{int})} S_v(f)\,\mathrm{d}f

where S_v is the input-referred density of the differential drain current, from ``.noise``
with X, Y and both outputs held by sources at the bias that X passes halfway through the
integration. The integration time runs from SAE to the point where the common mode of the
outputs has fallen by a tenth of the supply, which is where the cross-coupled NMOS take
over. For white noise alone this is the integrator result 4kT gamma / (g_m t_int). ngspice
has no periodic noise analysis, so the figure is an estimate. Flicker noise below 1 kHz is
left out. It changes slower than a read and adds to the offset left after trim, which the
model takes from the trim step alone.

``equations.wrong_decision`` is the probability that noise turns the last decision of
the search. The distance of the trip point from the last position tried is taken as
uniform over one step. ``equations.read_error`` gives the probability that residual and
noise exceed the split. The residual after trim is uniform over one step, and it is
shifted by one more step against the read when the last decision went the wrong way:

.. math::

   p_\mathrm{read} = (1 - p_\mathrm{wrong})\,\overline{Q\!\left(\frac{\Delta V - r}{\sigma_\mathrm{noise}}\right)}
   + p_\mathrm{wrong}\,\overline{Q\!\left(\frac{\Delta V - r - s}{\sigma_\mathrm{noise}}\right)}

with r uniform over -s/2 to s/2 for a step s, the bars being means over r, and Q the
normal tail. The terms are summed as logarithms, because at the design's split they lie
far below the smallest double. Without trim the read fails when the offset and noise
together exceed the split, Q(Delta V / sqrt(sigma_pretrim^2 + sigma_noise^2)).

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
     - the sense row that the configuration supplies (the schematic) with its inputs falling by the
       model's split over t_WL->SAE through 1 kOhm, SAE through the control block's
       inverter stage, a kit flip-flop and 20 fF on every Q; the later of two reads of
       opposite data, last of the eight outputs
   * - t_int
     - ``integration``
     - schematic amplifier tile, inputs at the supply, code 0 with TH high, SAE from a 50 ps
       edge; the bias of X halfway through t_int is read as well
   * - noise
     - ``noise``
     - schematic amplifier tile with SAE high, X, Y and the outputs held by sources,
       ``.noise`` from INP to the difference of the currents into X and Y, 1 kHz to 1 THz
   * - trim step
     - ``trim``
     - schematic amplifier tile with SAE through two inverter stages, a kit flip-flop on Q,
       12 bisections at each of the two positions, and one decision at each end of the
       range to show that the decision turns over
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
``sigma_pretrim_mv``, and the terms of the read-error probability (``t_integration_ps``,
``g_m_ms``, ``sigma_noise_mv``, ``trim_step_mv``, ``residual_bound_mv``,
``p_wrong_decision``, ``log10_p_read_error``). The last line is ``p_read_error``, written
as mantissa and exponent from its logarithm. A reader that parses it as a double gets 0,
which is the nearest double. The residual bound is half a step, the largest residual when
every search decision went the right way.

The bench also writes ``model.json`` into its run folder with the parameters of the
error-probability plot. The runs
``signoff sim signoff/arnica.toml model --corner C --out build/signoff/model_C`` at each
corner, with the schematic sense row, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
     - sf_cold
     - fs_hot
   * - I_read (uA)
     - 64.719
     - 33.934
     - 89.186
     - 40.822
     - 48.872
   * - I_leak (pA)
     - 3.659
     - 22.416
     - 1,710.720
     - 0.044
     - 636.957
   * - C_bl (fF)
     - 34.255
     - 34.670
     - 34.185
     - 34.338
     - 34.727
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
   * - Integration time (ps)
     - 162
     - 257
     - 141
     - 214
     - 197
   * - Input pair g_m (mS)
     - 1.42
     - 0.80
     - 1.18
     - 1.45
     - 0.92
   * - Noise sigma, estimate (mV)
     - 0.253
     - 0.306
     - 0.350
     - 0.189
     - 0.328
   * - Trim step (mV)
     - 1.60
     - 1.45
     - 2.42
     - 1.11
     - 1.60
   * - Residual bound (mV)
     - 0.80
     - 0.72
     - 1.21
     - 0.56
     - 0.80
   * - Wrong last decision
     - 0.063
     - 0.085
     - 0.058
     - 0.068
     - 0.082
   * - log10 ``p_read_error``
     - -69,072
     - -33,206
     - -24,769
     - -67,900
     - -33,474
   * - Access, model (ns)
     - 1.525
     - 2.387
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
mismatch coefficients and the device areas alone. At tt the white part of the noise density
in ``tile_noise.txt`` is 4.5 nV/sqrt(Hz), and 4kT / (g_m t_int) gives 0.27 mV, close to the
integrated 0.25 mV.
A run took 7.7 minutes at tt on this machine while one other simulation ran, of which the
short macro read took 4.9 minutes and the trim, integration and noise decks 15 seconds
together. With
the drawn row, whose SAE to Q is about twice as long, the error was 7.46 % at tt,
10.52 % at ss_hot and 10.96 % at fs_hot. Why the drawn row widens the gap was not
studied.

Error probability against SAE delay
-----------------------------------

.. image:: error_probability.png

The plot gives the read-error probability against the delay from wordline to SAE at each
corner, with trim (solid) and with the offset left untrimmed (dashed). The dotted line of
each corner marks the delay that the design uses, and the box gives the split and
probability there and the split that an untrimmed amplifier would need for the same
probability. The grey line is the 1e-6 of ``model_error_probability``.

The plot is made from the five runs above with the command below, which writes
``doc/error_probability.png`` and prints the split and delay at which each curve passes
1e-6. ``model/plot.py`` needs matplotlib.

::

    python3 -m model.plot build/signoff/model_{tt,ss_hot,ff_hot,sf_cold,fs_hot}/spec/model/*/model.json

With trim the probability passes 1e-6 at a split of 2.3 mV (sf_cold) to 4.8 mV (ff_hot),
1.7 to 3.3 ps after the wordline. This is about one and a half steps plus a few noise
sigmas, because the reads after a wrong last decision set the tail. Untrimmed it needs
30.0 mV at every corner, 4.75 times the pre-trim sigma, reached 11.5 ps (ff_hot) to
30.7 ps (ss_hot) after the wordline. The delays that the design uses give 107 to 145 mV,
so the trimmed probability lies below 10^-24000 at every corner, and the split that an
untrimmed amplifier would need for the same probability is above the supply.

Planted fault
-------------

The planted fault ``access_width`` (``tests/faults/access_width.patch``) draws the access
device on the Q side of the bitcell with the pull-down's sizes, 0.5 um in place of
0.2 um. It moves the model's read current. A run of the model at tt with the patch applied
and ``make xschem netlists`` (``signoff sim signoff/arnica.toml model --corner tt --out
build/signoff/fault_model_tt``), against the run at tt above, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt with the fault
   * - I_read (uA)
     - 64.7
     - 100.4
   * - C_bl (fF)
     - 34.3
     - 37.9
   * - WL to SAE (ns)
     - 0.077
     - 0.067
   * - Split at SAE, model (mV)
     - 144.9
     - 176.5
   * - log10 ``p_read_error``
     - -69,072
     - -103,065
   * - ``t_access_err_pct``
     - 6.13
     - 4.09

The tile figures (noise, trim step) do not change, because the tile holds no bitcell.
No row of the model moves out of its limit, so the fault is caught by the short row
``read_snm`` instead. With the patch, ``signoff sim signoff/arnica.toml snm --corner fs_hot
--samples 20`` gave a least read margin of 101.1 mV over the 20 samples against the
120 mV limit (8 samples below it), where the same run without the patch gave 166.4 mV. At
tt the patched cell still met the row with 169.5 mV. An access device of 0.4 um, twice the
drawn width, gave 122.5 mV at fs_hot and would not be caught by this row.

Limitations
-----------

The model leaves out the variation of the cell current, so ``p_read_error`` holds the
offset after trim and the noise against the split of a nominal cell. The split of a
3-sigma weak cell is checked on transistors by the row ``split_at_sae``.

The model leaves out the kickback of the amplifier's input gate onto the bitlines. Its
split at SAE (107 to 145 mV over the runs above) is above the split that the macro
testbench reports in ``split_sae_max_mv``. No simple treatment of the kickback was found,
and the gap was not studied further.

The noise estimate holds the integrating nodes at one bias, so the change of the pair's
transconductance as X and Y fall is left out, as is the noise of the latch after the
integration ends.
