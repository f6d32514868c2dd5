# Model: the tracking loop crawls while the skew code sits a code off T/2

Symptom: on the example block data the tracking bandwidth's fit at shift 2 was 0.44 of its
small-signal estimate (0.066 against 0.149 MHz) with the per-decision noise at 0.25 ps, below the
factor of two at which the model stops; at shift 0 it was 0.85. The position of T/2 within the
skew code hardly mattered at shift 2: even with T/2 at the middle of the code the fit was 0.066 MHz.
With the noise at 0.058 ps the fits at shifts 0 to 13 scattered between 0.07 and 0.65 of the estimate,
and at 0.036 and 0.014 ps the drift did not follow the step at all.

Cause: the skew loop steps its code when the rising and falling early counts of a 256-cycle window
differ by more than one, but with the ring at the null each count is about 128 +- 8, so the
difference is about 11 from noise alone. The skew therefore dithers by a code from window to window
whatever the position of T/2. In the windows a code off, the falling pulse sits a whole code
(0.90 ps on the example, 0.66 ps on the tt development data, 1.14 ps at ss) from T/2, the rising and
falling decisions disagree over a band of about s / (2 - beta'), and the mean vote's slope at the
null falls to exp(-(s / (2 - beta'))^2 / (2 sigma_d^2)) of its value: 0.21 for 0.76 ps against
0.43 ps. A fast shift (time constant under a window) finishes inside one window and sees the code
it started on; a slow one averages the two. Single-edge, with no falling decision to disagree, the fit
is 0.99 of the estimate on the same data.

Fix: in the model, none needed: this is the loop as the logic runs it, and the model now sweeps the
position of T/2, steps past the dead band, uses the per-decision noise of the block data, and stops
where fit and estimate part by more than two. In the design: if the per-decision noise that the
blocks bench measures is small against a skew code at any corner, the row's judgement stops the
model, and the remedy is a finer skew code or a skew loop that holds its code unless the count
difference stands clear of its noise (a dead band of a few times the square root of the window),
not the judgement. The example's made-up ring noise was raised to 0.40 ps so that its fit is 0.64
of the estimate.
