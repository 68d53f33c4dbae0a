cell (flare_small) {
  area : 1.0;
}
