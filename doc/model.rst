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

The read current of a bitcell spreads with the threshold mismatch of its access device
and of the pull-down of the node that holds 0. The ``cells`` deck reads the slope of the
read current against each device's threshold by moving its gate 10 mV either way (the
wordline for the access device, the cell supply, which drives the pull-down's gate, for the
pull-down). Each threshold sigma comes from the kit's mismatch coefficient and the drawn
size (``pelgrom_sigma``), and the two devices vary independently:

.. math::

   \sigma_I = \sqrt{\left(\frac{\partial I_\mathrm{read}}{\partial V_\mathrm{th,a}}\,\sigma_\mathrm{a}\right)^2
   + \left(\frac{\partial I_\mathrm{read}}{\partial V_\mathrm{th,d}}\,\sigma_\mathrm{d}\right)^2},
   \qquad
   \sigma_\mathrm{cell} = \frac{\sigma_I\,t}{C_\mathrm{bl}}

The read current is taken as normal, so the split of a cell at SAE is normal with mean
Delta V and sigma sigma_cell. ``equations.wrong_decision`` is the probability that noise
turns the last decision of the search. The distance of the trip point from the last
position tried is taken as uniform over one step. The residual after trim is uniform over
one step, and it is shifted by one more step against the read when the last decision went
the wrong way. A read of one cell fails when the residual and the noise exceed that cell's
split, so the probability is the mean over the cells:

.. math::

   p_\mathrm{cell} = \int \varphi(x)\left[(1 - p_\mathrm{wrong})\,\overline{Q\!\left(\frac{\Delta V + x\,\sigma_\mathrm{cell} - r}{\sigma_\mathrm{noise}}\right)}
   + p_\mathrm{wrong}\,\overline{Q\!\left(\frac{\Delta V + x\,\sigma_\mathrm{cell} - r - s}{\sigma_\mathrm{noise}}\right)}\right]\mathrm{d}x

with phi the standard normal density, r uniform over -s/2 to s/2 for a step s, the bars
being means over r, and Q the normal tail. The cell's split and the noise are independent
and normal, so the integral is the same sum with the noise sigma replaced by
sqrt(sigma_noise^2 + sigma_cell^2), which is what ``equations.log10_read_error`` computes.
``tests/test_model.py`` checks it against the integral summed over the cell's split. The
eight bits of a word use eight cells and eight amplifiers, so a read of a word fails with

.. math::

   p_\mathrm{read} = 1 - (1 - p_\mathrm{cell})^8

The terms are summed as logarithms, because the nominal cell's terms lie far below the
smallest double. Without trim the read fails when the offset, the noise and the cell
spread together exceed the split, Q(Delta V / sqrt(sigma_pretrim^2 + sigma_noise^2 +
sigma_cell^2)) for one cell.

A normal read current is a pessimistic model of the weak tail, where the cells that fail
lie. The ``weak`` deck reads cells with both devices slowed along the most probable way
to a current 3, 10 and 20 sigma below nominal, and to the depth at which the linear model
leaves the cell no split. The linear current I_read (1 - k sigma_I / I_read) holds to
within 0.3 % of I_read at 3 sigma. At 10 and 20 sigma the cell reads more than the
linear current, except at ff_hot and 10 sigma, where it reads 0.15 % of I_read less. At the depth of no split, where the failing cells lie, every cell still reads
10 % or more of the nominal current (see the figures below), so the probability found is
pessimistic for the two read devices.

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
   * - slopes of I_read
     - ``cells``
     - four more read cells, the wordline or the cell supply (and BLB with it) 10 mV above or
       below the supply
   * - threshold sigmas
     - kit
     - the access device on BL and the pull-down of its node, sizes from the bitcell of the
       netlist that signoff supplies, coefficients from the kit's mismatch library
   * - weak cells
     - ``weak``
     - read cells with both devices slowed by the shifts of ``equations.weak_shifts`` at 3,
       10 and 20 sigma of the read current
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
``sigma_pretrim_mv``, the spread of the read current (``slope_access_ua_per_v``,
``slope_pulldown_ua_per_v``, ``sigma_vth_access_mv``, ``sigma_vth_pulldown_mv``,
``i_read_sigma_pct``, ``sigma_split_mv``), the weak cells (``i_weak3_pct`` and the others,
each beside its linear value), and the terms of the read-error probability
(``t_integration_ps``, ``g_m_ms``, ``sigma_noise_mv``, ``trim_step_mv``,
``residual_bound_mv``, ``p_wrong_decision``, ``log10_p_nominal_cell``,
``log10_p_cell_error``, ``log10_p_read_error``). The residual bound is half a step, the
largest residual when every search decision went the right way.

The last line is ``p_read_error``, the probability that a read of a word fails, as a
plain float. Below 1e-300 it is printed as 0.0, and the line before it gives the value
from its logarithm. ``zero_split_sigmas`` is the depth, in sigma of the read current, at
which a linear cell has no split left, and ``i_weak_zero_split_pct`` is the current of
the cell that the ``weak`` deck reads at that depth.

The bench also writes ``model.json`` into its run folder with the parameters of the
error-probability plot. The runs
``signoff sim signoff/arnica.toml model --corner C -j 1 --out build/signoff/model_C`` at
each corner, with the schematic sense row and with the cell spread in the model, gave:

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
   * - Slope of I_read, access (uA/V)
     - 118.7
     - 77.4
     - 113.4
     - 107.1
     - 93.1
   * - Slope of I_read, pull-down (uA/V)
     - 29.2
     - 20.2
     - 24.4
     - 32.2
     - 25.0
   * - Sigma of I_read (%)
     - 4.49
     - 5.59
     - 3.10
     - 6.46
     - 4.67
   * - 3-sigma weak cell, linear (% of I_read)
     - 86.5
     - 83.2
     - 90.7
     - 80.6
     - 86.0
   * - 3-sigma weak cell (% of I_read)
     - 86.6
     - 83.4
     - 90.7
     - 80.9
     - 86.1
   * - 10-sigma weak cell, linear (% of I_read)
     - 55.1
     - 44.1
     - 69.0
     - 35.4
     - 53.3
   * - 10-sigma weak cell (% of I_read)
     - 56.1
     - 47.2
     - 68.8
     - 40.6
     - 54.8
   * - 20-sigma weak cell, linear (% of I_read)
     - 10.2
     - -11.8
     - 37.9
     - -29.2
     - 6.5
   * - 20-sigma weak cell (% of I_read)
     - 19.5
     - 10.2
     - 38.9
     - 5.0
     - 18.5
   * - Depth of no split (sigma)
     - 22.3
     - 17.9
     - 32.2
     - 15.5
     - 21.4
   * - Cell at that depth (% of I_read)
     - 13.4
     - 15.9
     - 10.3
     - 16.8
     - 14.8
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
   * - Cell spread of the split (mV)
     - 6.50
     - 6.82
     - 3.79
     - 6.92
     - 6.14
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
   * - log10 of one read, nominal cell
     - -69,072
     - -33,206
     - -24,769
     - -67,900
     - -33,474
   * - log10 of one read, any cell
     - -107.7
     - -70.1
     - -214.7
     - -53.2
     - -99.0
   * - ``p_read_error`` (word)
     - 1.48e-107
     - 7.09e-70
     - 1.64e-214
     - 4.75e-53
     - 8.11e-99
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
The threshold sigmas are 24.19 mV for the access device and 15.30 mV for the pull-down at
every corner, from the kit's coefficient and the drawn sizes. A run took about 7.5 minutes
at tt on this machine while one other model run went on beside it, most of it in the short
macro read. The ``cells`` and ``weak`` decks took about 40 seconds together. With the
drawn row, whose SAE to Q is about twice as long, the error was 7.46 % at tt, 10.52 % at
ss_hot and 10.96 % at fs_hot in runs made before the cell spread was added. Why the drawn
row widens the gap was not studied.

Error probability against SAE delay
-----------------------------------

.. image:: error_probability.png

The plot gives the probability that a read of a word fails against the delay from
wordline to SAE at each corner, with the spread of the cell current included, with trim
(solid) and with the offset left untrimmed (dashed). The dot and the dotted line of each
corner mark the delay that the design uses. Its box gives the split and probability
there, the untrimmed probability at the same delay, and the split that an untrimmed
amplifier would need for the same probability. The grey line is the 1e-6 of
``model_error_probability``.

The plot is made from the five runs above with the command below, which writes
``doc/error_probability.png`` and prints the split and delay at which each curve passes
1e-6. ``model/plot.py`` needs matplotlib.

::

    python3 -m model.plot build/signoff/model_{tt,ss_hot,ff_hot,sf_cold,fs_hot}/spec/model/*/model.json

With trim the probability passes 1e-6 at a split of 2.7 mV (sf_cold) to 5.1 mV (ff_hot),
1.9 to 3.7 ps after the wordline. Untrimmed it needs 33.0 to 34.6 mV, reached 12.7 ps
(ff_hot) to 34.8 ps (ss_hot) after the wordline. The cell spread grows with the split, so
each trimmed curve levels out at long delays near Q(I_read / sigma_I) for one cell, which
no later SAE improves. The delays that the design uses (47 to 125 ps) lie on that level
part, so the probability there is set by the cell spread, from 4.7e-53 (sf_cold) to
1.6e-214 (ff_hot). An untrimmed amplifier at the same delays gives 1.1e-29 to 6.7e-61 and
would need a split of 840 mV (ff_hot) to 1,130 mV (sf_cold) for the trimmed probability.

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
   * - log10 of one read, nominal cell
     - -69,072
     - -103,065
   * - ``t_access_err_pct``
     - 6.13
     - 4.09

The fault run was made before the model took in the spread of the cell current and was
not repeated, so the table compares the probability of one read of the nominal cell
(``log10_p_nominal_cell``). The tile figures (noise, trim step) do not
change, because the tile holds no bitcell. No row of the model moves out of its limit, so the fault is caught by the short row
``read_snm`` instead. With the patch, ``signoff sim signoff/arnica.toml snm --corner fs_hot
--samples 20`` gave a least read margin of 101.1 mV over the 20 samples against the
120 mV limit (8 samples below it), where the same run without the patch gave 166.4 mV. At
tt the patched cell still met the row with 169.5 mV. An access device of 0.4 um, twice the
drawn width, gave 122.5 mV at fs_hot and would not be caught by this row.

Limitations
-----------

The cell spread holds the threshold mismatch of the access device and the pull-down
alone. The leakage of the 15 unselected cells, the bitline capacitance and the wordline
to SAE delay are taken at their nominal values, and the pull-up, which is off in a read,
is left out. The split of a 3-sigma weak cell is checked on transistors by the row
``split_at_sae``.

The model leaves out the kickback of the amplifier's input gate onto the bitlines. Its
split at SAE (107 to 145 mV over the runs above) is above the split that the macro
testbench reports in ``split_sae_max_mv``. No simple treatment of the kickback was found,
and the gap was not studied further.

The noise estimate holds the integrating nodes at one bias, so the change of the pair's
transconductance as X and Y fall is left out, as is the noise of the latch after the
integration ends.
