#pragma once
#include <string>
#include <vector>

namespace crossrun::characterise {

// Rows of signoff/pending keyed arc:CORNER/ARC against the excluded arcs (CORNER/ARC, point, message).
// Every excluded arc needs a row and every such row must name an excluded arc. A row keyed as an
// accuracy gate is a problem in itself.
std::vector<std::string> pending_problems(const std::string& pending_text, const std::string& excluded_text);

}  // namespace crossrun::characterise
