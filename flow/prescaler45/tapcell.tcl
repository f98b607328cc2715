# bd33 row ends
# Every bd33 cell ties its own wells under the rails, so taps are needed only at the
# ends of each row, where bd33_tap_1 closes the row.
place_endcaps -left_edge bd33_tap_1 -right_edge bd33_tap_1 -prefix TAP_
