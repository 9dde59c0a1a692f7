* made-up detector deck for tests/test_datasheet.py
xdet lo_p lo_n vref_pk vref_thr det rep vbn en vdd 0 lodet
xbias ibias en vg ref vbn vdd 0
+ bias
.end
