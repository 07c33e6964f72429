files:
  maximal: libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc
  default: libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
rules:
  NW.e: {default: NW_e, maximal: NW.e}
