Model
=====

The slicer model predicts the clock-to-DOUT delay against the input difference and
the error probability against the clock rate. It is a Python package (model/, numpy
and scipy) with one command testbench, `model` in signoff/antslicer.toml. At each
corner the testbench runs the model's own block decks through signoff, builds the
model from their figures alone, and then compares its delay with the extracted
channel from 2 to 100 mV. The specification's model row holds that comparison to
15 % at every corner.

Delay
-----

A decision passes the clock mux, the StrongARM latch and the SR latch:

.. code-block:: text

    t(Vin) = t_mux + t_latch(A Vin_eff) + t_sr

    t_latch(V) = t_latch0 + tau ln(dV / (Vs tanh(V / Vs) - Vm))

For a small latch input V this is the regenerative law
t_latch0 + tau ln(dV / V), in which the delay grows by tau for each factor of e
less input. Two terms of the latch were found in its own deck and are kept:

- Vm, the memory, is the part of the latch input that the last decision takes
  back when the new one is of the other sign. The delay testbench alternates the
  sign every cycle, so every one of its decisions meets it. It is 0.9 to 6.9 mV at
  the latch inputs over the corners. The latch deck's 3 mV step is not resolved at
  any corner, nor 4 mV at tt, ss_cold and ff_cold, nor 5 mV at ff_cold, while 2 mV
  at the pins (5.9 to 9.8 mV at the latch inputs) is.
- Vs is the latch input at which the input pair limits. Above it the latch time
  no longer falls by tau for each factor of e, and the decision time flattens at
  large inputs.

dV is half VDDA. Any other choice moves into t_latch0, which is therefore the
latch time extrapolated to an imbalance of dV and can be negative where tau is
long (ss_cold).

Vin_eff is the difference at the preamp input that the preamp output holds at the
latch clock edge. The preamp is taken as one pole at its bandwidth, driven by the
delay testbench's pattern (sign alternating every 800 ps bit, 100 ps edges, the
clock edge in mid bit). At 1.25 GHz it is 99.3 to 99.9 % of Vin, so the bandwidth
matters little to the delay, but it enters the error probability at higher clock
rates. The preamp's own compression is left out, so A Vin_eff exceeds the latch
input of the compared sweep by up to 13 % at 100 mV at the pins (ss_cold). That
input lies well above Vs, so the prediction moves by less than a picosecond.

Error probability
-----------------

DOUT must have moved before the latch clock falls half a period after it rose,
because the reset then takes the decision away. The difference at the preamp input
that just meets this is

.. code-block:: text

    V_req(f) = (Vs / A) artanh((dV exp(-(1 / (2 f) - t_fixed) / tau) + Vm) / Vs)

with t_fixed = t_latch0 + t_sr. For small inputs and no memory it is
(dV / A) exp(-(1 / (2 f) - t_fixed) / tau). The clock mux delays both clock edges
alike and is not part of t_fixed. A decision errs when the input-referred noise
leaves less than V_req(f) of the overdrive:

.. code-block:: text

    P(f) = Q((Vin_step(f) - |Vos| - V_req(f)) / sigma_n)

Vin_step is the preamp output at the worst bit, the first after a long run of the
other sign, at a data rate equal to the clock rate. The offset Vos counts against
the sign that it opposes. Two parts are printed at 10 mV, as the datasheet states
sensitivity as offset plus overdrive:

- a part with zero offset (model.fmax_ghz),
- a part at 3 sigma of offset (model.fmax_3sigma_ghz).

Each figure is the highest clock rate at which P stays below 1e-12 (7.03 sigma of
noise). The search runs from 0.1 to 5 GHz, so 5 means at least 5 GHz and 0 means
that no clock rate meets 1e-12.

The noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. It is the output noise of the
preamp in the top cell with the latch in reset, integrated from 1 MHz to 100 GHz
and divided by the gain.
The latch's own noise during regeneration is not in it.

The offset sigma is computed from the kit's matching coefficient (NMOS delvto
3.9 mV um / sqrt(W L)) on the schematic sizes, not from a mismatch run. The
preamp's input pair (70.4 um x 0.25 um) counts in full. The StrongARM's input pair
(8 um x 0.13 um) and cross-coupled NMOS pair (4 um x 0.2 um) are summed at the latch
inputs, 8.2 mV, with the cross-coupled pair at full weight as an upper bound, and
divided by the gain. The StrongARM's PMOS pair, the preamp loads and its tail are
left out. This gives 2.45 mV at tt and 2.41 mV at ss_cold, against 2.08 mV and
2.12 mV in this release's results for the specification's offset row (50
fixed-seed mismatch samples on the schematic), which remains the judged figure.

Parameters
----------

Every parameter comes from a deck of the model's own (model/decks), run by the
testbench at the corner with the kit's models of that corner. The preamp,
StrongARM and SR latch are their extracted layouts (capacitance only), and the
bias, clock mux, termination and the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Figure
     - Deck
     - Measured as
   * - A
     - model.gain
     - preamp.sp
     - differential gain at 10 MHz, AC, line through 50 ohm, the StrongARM in reset
       as the load
   * - bandwidth
     - model.bw_ghz
     - preamp.sp
     - -3 dB frequency of the same response
   * - tau, t_latch0, Vm, Vs
     - model.tau_ps, model.latch_fixed_ps, model.memory_mv, model.linear_range_mv
     - latch.sp
     - fit of latch clock to DOUT against the latch input, less t_sr (see below)
   * - t_mux
     - model.mux_ps
     - latch.sp
     - CLK to the latch clock through the clock mux, worst decision
   * - t_sr
     - model.sr_ps
     - sr_latch.sp
     - latch output falling through half VDDA to DOUT, worse edge, the SR latch
       driven through 50 ohm with 100 ps edges
   * - sigma_n
     - model.noise_mv
     - noise.sp
     - .noise of the top cell with the clock low, default solver
   * - Vos sigma
     - model.offset_sigma_mv
     - none
     - kit matching coefficient, see above

The latch deck drives the StrongARM from the bias and preamp, fed from a 50 ohm
line that an AC step scales for an exact difference at the latch inputs, as the
StrongARM's own testbench does. Its clock comes from CLK through 50 ohm and the
clock mux, and it is loaded by the SR latch and its output buffers. One transient
steps the latch input from 3 to 400 mV (nominal), three bits a step with the sign
alternating, and the last two bits of each step are measured. The decision is read
at DOUT, because at small inputs both latch outputs pass half VDDA before one of
them turns back, so no latch output crossing marks it. A step that the latch does
not resolve is left out of the fit (model.latch_unresolved), and the fit needs at
least five resolved steps. The fit takes Vm and Vs by a grid and a simplex, and tau
and the constant by least squares at each trial. t_latch0 is that constant less
t_sr, so the SR latch is counted once.

Comparison with the extracted channel
-------------------------------------

The compared sweep is its own transient of the top cell (cells/antslicer.spice)
with the output buffers, driven as the delay testbench is: DC-coupled at 0.75 V
through 50 ohm, the 50 ohm sources scaled by an AC step for an exact difference at
the pins, the clock through 50 ohm in mid bit. The difference steps through 2, 5,
10, 20, 50 and 100 mV, three bits a step, sign alternating every bit. For the last
two bits of each step the delay is CLK to the DOUT edge through half VDDA, and the
worse of the rising and the falling edge is compared. Nothing of the model is
taken from this sweep. model.delay_error_pct is the largest
``|model - simulated| / simulated`` over the six differences.

A simulation that fails, a figure that is missing or not a number, a record that
cannot be read, or a bit of the compared sweep that DOUT does not follow, makes
the testbench exit non-zero, so the row fails.

Results
-------

The figures below come from the CI run of `signoff run signoff/antslicer.toml` of
this release, at each of the four corners. The parameters are the block decks'
figures (extracted preamp, StrongARM and SR latch), the delays and clock rates are
the model's, and the simulated delays are the extracted channel's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain A (V/V)
     - 3.96
     - 3.05
     - 4.06
     - 4.90
   * - bandwidth (GHz)
     - 2.61
     - 2.31
     - 2.20
     - 2.95
   * - tau (ps)
     - 18.5
     - 41.6
     - 71.7
     - 10.5
   * - t_latch0 (ps)
     - 36.2
     - 51.2
     - -28.3
     - 22.8
   * - memory Vm (mV)
     - 4.46
     - 1.99
     - 2.97
     - 6.88
   * - limit Vs (mV)
     - 224
     - 143
     - 69
     - 239
   * - latch steps not resolved
     - 2
     - 1
     - 2
     - 3
   * - largest fit error on the latch deck (%)
     - 1.0
     - 1.4
     - 3.5
     - 0.8
   * - t_mux (ps)
     - 10.7
     - 16.9
     - 19.8
     - 8.1
   * - t_sr (ps)
     - 52.8
     - 72.5
     - 75.6
     - 37.3
   * - input noise sigma_n (mV rms)
     - 0.176
     - 0.235
     - 0.152
     - 0.137
   * - offset sigma, computed (mV)
     - 2.45
     - 3.00
     - 2.41
     - 2.13
   * - Vin_eff / Vin at 1.25 GHz (%)
     - 99.73
     - 99.49
     - 99.34
     - 99.88
   * - V_req at 1.25 GHz (mV)
     - 1.13
     - 0.88
     - 1.71
     - 1.40
   * - fmax, zero offset (GHz)
     - 3.36
     - 1.95
     - 1.94
     - 5 or more
   * - fmax, 3 sigma offset (GHz)
     - 1.92
     - none
     - 1.23
     - 3.33
   * - delay error, worst of 2 to 100 mV (%)
     - 2.41
     - 1.95
     - 3.40
     - 3.05
   * - testbench run time (core s)
     - 56
     - 40
     - 35
     - 59

The compared sweep, as simulated / model (ps):

.. list-table::
   :header-rows: 1

   * - Pins (mV)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 2
     - 198.9 / 195.4
     - 348.1 / 343.9
     - 405.9 / 402.2
     - 129.3 / 125.3
   * - 5
     - 171.9 / 167.8
     - 301.1 / 295.3
     - 313.6 / 316.8
     - 107.5 / 106.4
   * - 10
     - 153.9 / 152.5
     - 266.2 / 263.9
     - 266.7 / 266.9
     - 97.7 / 97.4
   * - 20
     - 138.6 / 139.1
     - 235.9 / 235.4
     - 239.2 / 232.4
     - 89.2 / 89.7
   * - 50
     - 126.0 / 124.9
     - 210.2 / 206.7
     - 220.9 / 218.1
     - 82.3 / 82.0
   * - 100
     - 120.2 / 119.4
     - 198.7 / 197.7
     - 210.5 / 217.7
     - 78.9 / 79.6

The row is met at every corner, with the largest error (3.7 %) at 100 mV at
ss_cold. Each run of the testbench took about one minute of one core in CI, most
of it in the latch deck and the compared sweep, about half each.

At 10 mV the part with zero offset keeps below 1e-12 up to 1.9 GHz at the slow
corners, above the 1.25 GHz of the specification. V_req at 1.25 GHz is mostly the
latch memory divided by the gain. At 3 sigma of offset (9.0 mV at ss_hot) the
10 mV less the offset and V_req leaves less than 7.03 sigma_n at any clock rate
there, so no rate meets 1e-12. This rests on the computed offset, which counts the latch's
cross-coupled pair at full weight.
