# TAP every 28 um of row. The rows take turns in a checkerboard, so -distance is half of the
# pitch within one row, and the first and last rows get twice as many.
cut_rows
tapcell -distance 14 -tapcell_master TAP
