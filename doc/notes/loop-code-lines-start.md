# Loop bench at ff: REF placed one DCO period off after the DCO change

## 1. Symptom

With the held DCO banks, the loop bench at ff placed REF from a first DIV edge at 4.42489 ns, taken from the DCO and divider alone, while the whole analog top's first DIV edge came at 4.2275 ns, 197 ps (one DCO period) earlier. The bench ran the locked run again on its own edge, which cost 651 s of CPU on top of the bench's 2,205 s (`signoff sim signoff/cedrin.toml loop --corner ff`, schematic).

## 2. Cause

Both decks started their code and ratio lines at 0 V under uic. A line that starts at 0 V leaves its bits at the wrong level until the driver has charged it, and the varactor lines, now loaded by up to 64 gates behind larger drivers, take a DCO period or more. The ring runs at another speed over those first cycles, and the static sources of the DCO-and-divider deck and the logic's bridges in the whole top raise the lines differently, so the two decks counted a different DCO edge first.

## 3. Fix

The bench's start state now sets every code line at its driven level, and in the two decks that place REF the ratio lines too. Runs of both decks at ff, coarse 10 and fine 47, to the first DIV edge then read 4.24027 ns (DCO and divider) and 4.24267 ns (whole top), 2.4 ps apart against the 100 ps that the bench allows.

## 4. Run

The two decks of the loop bench's own run at ff (`div_edges.sp` and `loop.sp` cut to 6 ns), with the new start lines, run by hand in a scratch folder, schematic.
