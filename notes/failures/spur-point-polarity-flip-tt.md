# The tt spur point flips the ring's polarity inside its judged cycles

Symptom: in the CI run of 9fa3273 the loop bench's +2.6 ps operating point at tt read -3564 ppm
and a 57 ps phase spread over its four judged cycles, and its spur, -33.05 dBc, became tt's
spur_dbc. The nominal point read 108 ppm and 1.7 ps, the -2.6 ps point 10 ppm and 0.16 ps; at ss
every point held within 12 ppm and 0.2 ps.

Cause: read afterwards from the point's waveform. The whole deck starts cold and pulls in over two
reference cycles; at this point the ring's lag behind each reference edge went 64, 70, 82, then
130 ps and held at 138 to 139 ps, half an output period (125 ps) from the 10 to 12 ps where the
other points hold. The short across stage 0 locks either polarity of the ring, and this start
pulled in on the other one, with the flip inside the judged window.

Fix: not made yet (listed as spur_point_unsettled_tt). The point runs need a longer pull-in, or
to judge only cycles whose phase has settled and fail the bench when none have, so that a spur is
never read off a ring still moving.
