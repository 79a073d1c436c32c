# diff.space: two n diffusions the rule apart
cell rule_diff_space
sites 3
diff n (1, bot + 2) (2, bot + 4)
diff n (2 + diff.space, bot + 2) (4, bot + 4)
