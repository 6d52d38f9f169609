"""frost-trip technology: layers, rule table and row template for IHP SG13G2 3.3 V cells."""
