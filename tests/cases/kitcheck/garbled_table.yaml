kit: ihp-sg13g2
grid: 0.005
rules:
  NW.a: 0.62
  NW.e: [0.24
template:
  site: bw_site
