# Trapezoidal integration one code off at ss_hot

The conversion and edge decks were moved from gear to the trapezoidal rule after `make integration` at tt showed the same 65 codes as gear and as a gear run at reltol 1e-4. In the clean-clone CI run of ee57672 the conversion then read 38.98 dB at ss_hot and 40.01 dB at ss_cold, against 39.24 and 40.25 dB on gear in run CI-e4345a1.

Two runs at ss_hot on the circuits of ee57672 (`signoff sim signoff/joivane.toml conversion --corner ss_hot` on a scratch copy whose deck was set to gear, once at reltol 1e-3 and once at 1e-4) both read 39.2428 dB with every code equal. The trapezoidal run differs from them in one code of 65, sample 53 of the record (112 against 111). The cause is the integration, not the shorter settling, and the trapezoidal rule fails the reference test at ss_hot although it passed it at tt.

The fix is to return the conversion and edge decks to gear, at least at the slow corners. It needs its own CI run and is not in the tree yet, so it stands in the pending list as conversion_integration.
