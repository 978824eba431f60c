# A current table of two rows for tests/current.test: the second, a 1 um
# Metal1 strap carrying stage 3's whole collector current, is over its limit
set current_table {
    wide_strap   {$ic3}   metal7  8.0   "a TopMetal2 strap well within its limit"
    thin_strap   {$ic3}   metal1  1.0   "a Metal1 strap far over its limit"
}
