"""Sign-off tools of frost-trip: each runs one of the kit's tools into a run folder."""
