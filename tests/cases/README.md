# Test cases

The files in `post/` are written by `make_post_cases.py`. The `stress.txt` and `stress_params.txt` files in the folders of `stress/` are written by `stress/make_stress_cases.py`. The folders of `review/` are written by `make_review_cases.py`. Run any of these scripts from any folder to write its cases again.

The ngspice data files in `wrdata/`, the netlists in `stress/netlists/`, `stress/deck.sp` and `tian_loop.cir` are hand-written.
