# Lane in one transient costs more than three settings alone

## What failed

Running the three settings in one transient was expected to save about a quarter of the lane's CPU time, because the first setting's operating point and fill would serve all three. It costs about a fifth more Newton iterations than three settings run alone: 86728 transient iterations at tt on revision b15f3e3, against 3 × 22951 for the chosen setting alone, and 79104 against 3 × 21252 at ss.

## Cause

Each compared window must start a whole pulse record (139 to 148 UI, 5.6 to 5.9 ns) after its setting's data reach the far end, and the run alone had started its window only about 0.9 ns after them. A later setting also waits for its write, which takes effect up to a WCK period and a launch delay after its request, because the deck cannot know WCK's phase, and then for the line's delay. Each later setting therefore takes 12.5 ns of transient against 10.4 ns alone. The model's record starts where the tap line rises, so a record counted from the far end also holds the line's 1.2 ns.

## Attempts

The first schedule took a latest first arrival of 4.6 ns and requested each write where the window before it ended. Its transient ran 43.94 ns with 96955 iterations at tt (build/runs/dev_tt, deck of revision b874461). The arrival was then measured at 1.52 ns at tt and 1.56 ns at ss, and the bound set to 3.0 ns, which keeps a word period for a later first WCK rise. Each write is now requested 1.0 ns of line delay and one launch delay before the window ends, so that at its earliest it reaches the far end just after the window, and the slice's figures are read where the window's bits left the pad. That cut the transient to 39.10 ns (86710 iterations at tt on revision 3ba91b7). What remains above the run alone is the record itself and up to a WCK period at each write and at the start.

## Run

`signoff sim -j 1 signoff/bastap.toml lane --corner tt --out build/runs/final_tt` and `signoff sim -j 1 signoff/bastap.toml lane_supply --corner tt --at supply_network=0 --out build/runs/alone2_tt` on revision b15f3e3, and the same at ss.
