files:
  default: libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
rules:
  NW.a: {default: NW_a
  NW.e: {default: NW_e}
