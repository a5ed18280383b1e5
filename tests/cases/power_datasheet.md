# Test datasheet

Text before the budget.

<!-- power budget: written by scripts/power_budget.py (make power) -->
an old table that must go
<!-- end of power budget -->

Text after the budget.
