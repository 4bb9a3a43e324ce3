signoff: ; true
