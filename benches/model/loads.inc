* Wire estimates of the channel on the line's taps, TEND, the latch outputs and the captured
* DONE, shared by the model bench's decks that hold the line and the capture latches.
XWIRE_DONEQ DONEQ 0 cparasitic c=5f
XWIRE_TEND TEND 0 cparasitic c=5f
XWIRE_TAP1 TAP1 0 cparasitic c=5f
XWIRE_TAP2 TAP2 0 cparasitic c=5f
XWIRE_TAP3 TAP3 0 cparasitic c=5f
XWIRE_TAP4 TAP4 0 cparasitic c=5f
XWIRE_TAP5 TAP5 0 cparasitic c=5f
XWIRE_TAP6 TAP6 0 cparasitic c=5f
XWIRE_TAP7 TAP7 0 cparasitic c=5f
XWIRE_TAP8 TAP8 0 cparasitic c=5f
XWIRE_TAP9 TAP9 0 cparasitic c=5f
XWIRE_TAP10 TAP10 0 cparasitic c=5f
XWIRE_TAP11 TAP11 0 cparasitic c=5f
XWIRE_TAP12 TAP12 0 cparasitic c=5f
XWIRE_TAP13 TAP13 0 cparasitic c=5f
XWIRE_TAP14 TAP14 0 cparasitic c=5f
XWIRE_TAP15 TAP15 0 cparasitic c=5f
XWIRE_TAP16 TAP16 0 cparasitic c=5f
XWIRE_Q1 Q1 0 cparasitic c=5f
XWIRE_Q2 Q2 0 cparasitic c=5f
XWIRE_Q3 Q3 0 cparasitic c=5f
XWIRE_Q4 Q4 0 cparasitic c=5f
XWIRE_Q5 Q5 0 cparasitic c=5f
XWIRE_Q6 Q6 0 cparasitic c=5f
XWIRE_Q7 Q7 0 cparasitic c=5f
XWIRE_Q8 Q8 0 cparasitic c=5f
XWIRE_Q9 Q9 0 cparasitic c=5f
XWIRE_Q10 Q10 0 cparasitic c=5f
XWIRE_Q11 Q11 0 cparasitic c=5f
XWIRE_Q12 Q12 0 cparasitic c=5f
XWIRE_Q13 Q13 0 cparasitic c=5f
XWIRE_Q14 Q14 0 cparasitic c=5f
XWIRE_Q15 Q15 0 cparasitic c=5f
XWIRE_Q16 Q16 0 cparasitic c=5f
