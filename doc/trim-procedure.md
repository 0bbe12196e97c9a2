# phologq production trim

The trim sets the trip charge of each die to 40 fC. The integrator trips when `out` has risen from vc
to vref, so the charge is Cf (vref − vc), and the 5-bit code on t4…t0 moves vref in 3.94 mV steps
(about 0.97 % of the charge a code). With a known current into `pd` the trip time is T = Q / I, so we
trim on time. At 4 nA the target is T = 10 µs, and one code moves T by about 97 ns.

The macro shows T only through `done`, on the clock grid. During trim the clock runs at
8.5 × 9.51 MHz = 80.8 MHz, whose 12.4 ns period is 0.12 % of 10 µs, and the two-edge latency of the
hold synchronizer is subtracted. The routine is `phologq/trim.py` and needs three or four conversions.

## Set-up

| item | setting |
|---|---|
| supply | 1.20 V on vdd, vss at ground |
| temperature | 27 °C |
| vrefin | 0.900 V through at most 1 kΩ |
| pd | 4.000 nA drawn out of `pd` (the pin sits at 0.300 V), source accuracy 0.1 % or better, shunt to ground over 10 TΩ, pin capacitance under 50 fF |
| clk | 80.8 MHz (period 12.37 ns), 1 ns edges |
| start | launched 1 ns after a rising clk edge, high for at least 24 periods (300 ns), then low; its fall starts the exposure |
| t4…t0 | driven by the tester, static during each conversion |
| d[7:0], done | read by the tester; the time of `done`'s rise is captured on the clock grid |

The minimum start width is set by the reset's settling at code 31 plus the comparator's delay (see
the datasheet's timing section). The tester must wait for `done` or for at least 14 µs after start
falls, whichever comes first. The longest conversion that the routine can ask for is code 31 on a die
of the slow process (slow devices with worst-case passives): on the extracted macro at this set-up its
`done` comes 12.92 µs after start falls, and 12.74 to 13.09 µs over 100 mismatch samples (σ 72 ns).
A die whose trim lands on code 0 asks for code 24 at most, about 12.9 µs. So 14 µs leaves 0.9 µs over
the latest sample, about 13 σ. These are scratch runs of single conversions on the process of
signoff's ss_cold corner at commit 40278db, the nominal die with the quantizer RTL in the loop and the samples with
`done` put on the clock grid by the code rule; the channel bench in CI gives the longest `done`
of the conversions that each corner's trim asks for (the trim_wait row).

## Steps

1. Apply the set-up and let the bias settle for 10 µs with start high.
2. Set code 8, run one conversion and record the time from start's fall to `done`'s rise. Subtract
   two clock periods (the synchronizer) and take the middle of the period that remains: this is T(8).
3. Do the same at code 24 to get T(24). T must rise with the code.
4. Interpolate the straight line through T(8) and T(24) to 10 µs and round to the nearest code c.
5. Measure T(c), then T at the neighbour of c towards 10 µs. Keep the one nearer to 10 µs.
6. Check the result against the limits below and program the code into the trim store that drives
   t4…t0.

A conversion that gives no `done` within 14 µs, or a `done` that does not fall on the clock grid after
the latency, is a missing measurement. The routine then stops without a code.

## Limits

| check | pass |
|---|---|
| T(24) − T(8) | 1.2 µs to 1.9 µs (16 codes at 75–120 ns a code) |
| chosen code | 3 to 28 (at least three codes from either end of the range) |
| T at the chosen code | 10 µs ± 60 ns (half a code step, 48 ns, plus half a clock period) |
| code at 4 nA with clk at 9.51 MHz and the chosen code | 69 to 72 |

The last check is one more conversion at the product clock, and confirms the whole channel with its
trim. In simulation (the trip-charge bench in CI) the trim codes are 4, 14 and 25 at the slow-cold,
typical and fast-hot corners, so a good die lands inside the limits with one to three codes to spare
at the process extremes. Mismatch moved the code by up to two in the typical corner's samples.

## Results at either end

When the line puts 10 µs below code 0 or above code 31, the routine returns that end and says so.
Such a die has a trip charge more than about 15 % away from its design value before trim, far
outside the ±5 % spread that mismatch gives. Check the set-up first, because a wrong current, a wrong
vrefin or a leaking `pd` contact shifts T in the same way. Typical causes are:

- T too long at every code (end "high"): the current is low, vrefin is high, or the `pd` contact
  leaks current into the pin.
- T too short at every code (end "low"): the current is high or vrefin is low.
- T(24) − T(8) outside its limit: vrefin or the string DAC is wrong, and the die fails.

A code of 0 to 2 or 29 to 31 that is not at an end also fails, because the die then has too little
trim range left to hold the trip charge within ±2 % over temperature and supply.

## Retest

A die that fails a limit is retested once, after the set-up has been checked: the whole procedure is
repeated from step 1. It passes if the retest passes every limit and its code lies within one code of
the first result. Otherwise it is rejected. A die that passed is not retested.

## In the 16-pixel column

The column's pixels trim together, each on its own codes, through the column logic's trim mode. Each
pixel then captures a count of clock periods at its own trip, so one exposure measures all sixteen.

| item | setting |
|---|---|
| pd0 … pd15 | 4.000 nA each, as for one channel |
| rst_n | low once before the first load: it clears the chain, disables every pixel and sets code 0 |
| trim chain | 96 bits on tdi at tck's rising edges, pixel 15's enable first, then its t4 … t0, down to pixel 0's t0; one more tck rise with tload high copies the chain to the pixels |
| tmode | high during the trim |
| clk | 80.8 MHz, as for one channel |
| sel, d[11:0], done | after the exposure, sel = i shows pixel i's count on d and its done |

Every exposure of the trim follows its own load. After `tload` the tester holds start high for 8 µs
before the exposure: a new code pulls all sixteen 2 pF vref filters onto the shared string at once,
and vc takes that long to come back within 0.4 mV. T of pixel i is the middle of the period before
the one its count names (`phologq.coderule.trip_time_from_count`, one period of latency). The steps
are those above, taken by every pixel in the same exposures: all pixels at code 8, then all at 24,
then each pixel at its own nearest code, then each at its neighbour where it needs one, so a column
trims in three or four exposures. A pixel whose trim has ended keeps its chosen code in the
exposures that follow. A pixel without `done` at the read-out is a missing measurement, as above.
