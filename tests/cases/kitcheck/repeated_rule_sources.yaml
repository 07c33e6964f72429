files:
  default: libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
rules:
  NW.e: {default: NW_e}
  NW.e: {default: NW_f}
