# Magic drew over the previous layout

After the gate bars were narrowed, the drawn core still showed the old, wider bars. `load osc_core -force` reads osc_core.mag when one is already in the run folder, so every run of the script painted on top of the previous run's layout and no shape could ever be removed.

`make layout` now empties build/layout before Magic runs, so each layout is drawn from nothing.
