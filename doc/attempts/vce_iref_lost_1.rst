Lost reference, attempt 1: an sg13_hv nMOS follower
====================================================

Change
   The npn follower pair of bias_mirror, which saw 1.84 to 1.99 V once the reference current was lost,
   was replaced by one sg13_hv nMOS follower (200 um by 0.45 um, 20 fingers), which the 1.5 V rule does
   not bind, and the reference device's series diode by an sg13_hv cascode on vb2.

Run
   ``stress_iref_lost`` at 2.625 V, every corner, extracted cells, in the whole sign-off run of
   commit 46bd61a.

Result
   The follower no longer passes the rule, but the cells' CB devices reach 1.60 V at typical and 1.55
   to 1.65 V over the corners once the cells' current has gone, while the pin falls too slowly for the
   sense to open the header. The change is kept, because it removes the follower from the row.
