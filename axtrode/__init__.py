"""axtrode: SKY130 ISFET pH front-end IP (isfet_pixel, classab_buffer, isfet_frontend)."""
