#pragma once
#include <string>
#include <vector>

namespace crossrun::characterise {

// Rows of signoff/pending against the lists that the cell jobs write. Every excluded arc needs a row
// arc:CORNER/ARC and every option-sensitive arc a row option:CORNER/ARC, and each such row must name
// an arc of its list. Both lists hold CORNER/ARC, point and message, separated by tabs. A row keyed as
// an accuracy gate is a problem in itself.
std::vector<std::string> pending_problems(const std::string& pending_text, const std::string& excluded_text,
                                          const std::string& sensitive_text = "");

}  // namespace crossrun::characterise
