# bw_tap closes both ends of every row
tapcell -endcap_master bw_tap -endcap_prefix TAP_
