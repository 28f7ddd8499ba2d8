# Width in sites, diffusion breaks and met1 use of every logic cell and larger
# case, built at 0f64306 by epstick.orderbench (ep12_a21oi_2 from its case file
# on that commit). ep12_dfbbp_1 and ep12_sdfbbp_1 were redrawn in issue 27
# (34 and 42 devices, where they had 32 and 38), and their figures are those
# of the redrawn sources as `make cells` built them: ep12_dfbbp_1's is the
# first layout that leaves every pin room for the block router's via on li1
# (the first that routed was 27 sites wide). A build may come out
# different, but never wider, with more breaks, or with met1 where these show
# li1 alone (tests/test_no_worse.py).

[ep12_a21oi_1]
sites = 4
breaks = 0
met1 = false

[ep12_buf_2]
sites = 4
breaks = 0
met1 = false

[ep12_dfbbp_1]
sites = 28
breaks = 3
met1 = true

[ep12_inv_1]
sites = 3
breaks = 0
met1 = false

[ep12_nand2_1]
sites = 3
breaks = 0
met1 = false

[ep12_nor2_1]
sites = 3
breaks = 0
met1 = false

[ep12_sdfbbp_1]
sites = 34
breaks = 4
met1 = true

[ep12_tie]
sites = 3
breaks = 0
met1 = false

[ep12_a21oi_2]
sites = 8
breaks = 1
met1 = true

[ep12_a22oi_1]
sites = 5
breaks = 0
met1 = true

[ep12_a31oi_1]
sites = 5
breaks = 0
met1 = false

[ep12_inv_3u]
sites = 5
breaks = 0
met1 = false

[ep12_mux2i_1]
sites = 7
breaks = 0
met1 = false

[ep12_nand4_1]
sites = 5
breaks = 0
met1 = false

[ep12_o22ai_1]
sites = 5
breaks = 0
met1 = true

[ep12_tgmux2_1]
sites = 8
breaks = 1
met1 = true

[ep12_tgxor2_1]
sites = 6
breaks = 1
met1 = true
