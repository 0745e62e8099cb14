rules:
  - rule: M2.c1
    value: 0.05
    line: 'Min. Metal2 endcap'
    deck: rule_decks/sg13g2_maximal.drc
