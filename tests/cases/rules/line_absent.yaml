rules:
  - rule: M2.c1
    value: 0.05
    line: 'output("M2.c9", "Min. Metal2 endcap enclosure of Via1'
    deck: rule_decks/sg13g2_maximal.drc
