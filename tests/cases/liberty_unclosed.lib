library (broken) {
  cell (x) {
