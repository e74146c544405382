"""alduo: dual-rail CPL arithmetic cells for SKY130."""
