rules:
  - rule: Gat.c
    value: 0.18
    key: Gat_c
    deck: rule_decks/sg13g2_maximal.drc
  - rule: TM2.a
    value: 2.0
    key: TM2_a
    deck: rule_decks/beol/5_25_topmetal2.drc
